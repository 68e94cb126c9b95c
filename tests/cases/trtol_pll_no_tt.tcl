# Lock currents at ss and ff alone
set pll {
    icp_a 1.5e-7
    inputs {
        ss {lock_current_a 5.44e-7}
        ff {lock_current_a 2.45e-7}
    }
}
