* Trim pins held low
ETRIM0 trim0_drv 0 vdd 0 0
