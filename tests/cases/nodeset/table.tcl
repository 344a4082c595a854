# a table of node voltages as tools/top_nodesets.tcl writes one, temperatures rising
point tt -40 {
    a 0.5
    b 1.0
}
point tt 25 {
    a 0.6
    b 0.9
}
point tt 125 {
    a 1.0
    b 0.7
}
