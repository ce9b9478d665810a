* Mode pins: en high runs the slice, lg high selects the low-gain mode. Static CMOS levels that
* follow vdd, as a register's output does, behind a driver's resistance. A bench sets the mode
* with the parameters en and lg (0 or 1), so a row picks its mode with `at`.
.param en=1 lg=0
EEN en_drv 0 vdd 0 {en}
ELG lg_drv 0 vdd 0 {lg}
REN en_drv en 1k
RLG lg_drv lg 1k
