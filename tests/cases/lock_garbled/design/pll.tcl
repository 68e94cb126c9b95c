set pll {
    start_volts 0.4523
