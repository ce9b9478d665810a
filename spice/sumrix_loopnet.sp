* Passive networks of the two slow loops
.subckt sumrix_loopnet pm pd cm ctlm vss

* COMMON-MODE SENSE FOR THE DROP LOOP
* Two equal rhigh of about 100 kOhm. The drop OTA senses their midpoint, so pm and pd carry the same
* load (one offset-OTA input and one resistor each) and the drop loop sees no differential signal.
* The 200 kOhm across pm and pd lowers the pair gain by about 0.5 percent.
xrcp pm cm vss rhigh w=0.5u l=36u
xrcd pd cm vss rhigh w=0.5u l=36u

* MAIN SINK GATE
* The same 2.4 pF to vss as nbs carries in the bias cell, so that above the offset loop's
* crossover both sink gates are held to vss alike and the drain capacitances of the offset OTA
* do not move ctlm with the supply
xcm ctlm vss cap_cmim w=40u l=40u
.ends sumrix_loopnet
