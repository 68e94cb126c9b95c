# A lock current that is no number
set pll {
    icp_a 1.5e-7
    inputs {
        tt {lock_current_a 3.66e-7x vco_gain_hz_per_a 2.19e12}
    }
}
