.param trim_code = {rsh_rsil < 6.1 ? 0 : rsh_rsil < 6,5 ? 1 : 2}
