* Trim code from rsil's sheet resistance
.param trim_code = {rsh_rsil < 6.1 ? 0 : rsh_rsil < 6.5 ? 2 : rsh_rsil < 7.2 ? 1 : 3}
