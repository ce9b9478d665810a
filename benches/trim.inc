* Trim code from the corner's rsil sheet resistance, as the production test maps its reading at
* 27 C. The thresholds lie halfway between the codes' centres, taken on slow MOS, where the
* bandwidth is scarce, except below codes 4 and 6. Codes 3 and 5 carry the longest leg, whose body
* capacitance costs bandwidth, so their bands end lower (7.110 and 7.720 ohm/sq) and a part at the
* top of either keeps 0.9 GHz at 85 C. tt's 7.00 ohm/sq stays 1.6 percent from the nearest
* threshold. The code is held over temperature, as a fused code would be.
.param trim_code = {rsh_rsil < 6.155 ? 0 : rsh_rsil < 6.439 ? 1 : rsh_rsil < 6.722 ? 2 : rsh_rsil < 7.110 ? 3 : rsh_rsil < 7.566 ? 4 : rsh_rsil < 7.720 ? 5 : rsh_rsil < 8.109 ? 6 : 7}

* Static CMOS levels that follow vdd, as a register's output does, behind a driver's resistance
ETRIM0 trim0_drv 0 vdd 0 {trim_code - 2 * floor(trim_code / 2)}
ETRIM1 trim1_drv 0 vdd 0 {floor(trim_code / 2) - 2 * floor(trim_code / 4)}
ETRIM2 trim2_drv 0 vdd 0 {floor(trim_code / 4)}
RTRIM0 trim0_drv trim0 1k
RTRIM1 trim1_drv trim1 1k
RTRIM2 trim2_drv trim2 1k
