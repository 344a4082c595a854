point tt 25 {
    a 0.6
}
point tt 125
