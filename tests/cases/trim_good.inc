* Trim code from rsil's sheet resistance
.param trim_code = {rsh_rsil < 6.1 ? 0 : rsh_rsil < 6.5 ? 1 : rsh_rsil < 7.2 ? 2 : 3}

ETRIM0 trim0_drv 0 vdd 0 {trim_code - 2 * floor(trim_code / 2)}
ETRIM1 trim1_drv 0 vdd 0 {floor(trim_code / 2) - 2 * floor(trim_code / 4)}
