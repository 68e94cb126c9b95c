set devices {
    corner ff
    process ff
    vdd 1.2
}
