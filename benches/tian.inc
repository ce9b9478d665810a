* Loop gain by double injection: brk_drv is the driving side of the opening, brk_ld the loaded
* side. Run 1 injects a voltage, run 2 a current; both leave the loop closed at DC.
VINJ brk_ld brk_drv dc 0 ac 1
IINJ 0 brk_ld dc 0 ac 0
