point tt 25 {
    a 0.6
}
set b 0.9
