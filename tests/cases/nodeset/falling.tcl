# the table of table.tcl, temperatures falling
temp 125 {
    a 1.0
    b 0.7
}
temp 25 {
    a 0.6
    b 0.9
}
temp -40 {
    a 0.5
    b 1.0
}
