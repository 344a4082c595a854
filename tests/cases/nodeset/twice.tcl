temp 25 {
    a 0.6
}
temp 25 {
    a 0.7
}
