point tt 25 {
    a 0.6
    b 0.9V
}
