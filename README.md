# SUMRIX

SUMRIX is the receiver slice of a chip-to-chip optical link in IHP SG13G2. A 500 fF photodiode drives a
shunt-feedback CMOS inverter TIA with rsil feedback. A matched dummy TIA, whose input carries an equal
500 fF cmim, gives the reference side. A pseudo-differential pair of rsil-loaded NMOS common-source stages
takes the difference of the two TIA outputs, and NMOS source followers drive the limiting amplifier
(100 fF per side). Two slow loops built from one Miller two-stage OTA hold the operating point: the offset
loop drives an NMOS sink at the TIA input and removes the average photocurrent, and the drop loop holds the
pair's load drop at 0.17 VDD through the tail device Mt.

The supply is 1.2 V (1.08 to 1.32 V) and the junction temperature 0 to 85 C. Every device is an sg13_lv
MOS, rsil, rppd, rhigh or cap_cmim from the kit.

```
 photodiode    pad
 I || 500f ---[  ]--- in ---[ main TIA ]---- tm ---> Mcs ---> pm ---> [follower] ---> outp
                       |                              |
                  sink (ctlm)                         cs --- Mt (ctlt)
                                                      |
 cmim 500f ---------- ind ---[ dummy TIA ]--- td ---> Mcs ---> pd ---> [follower] ---> outn
                       |
                  sink (nbs)

 offset OTA: + pm, - pd  --> ctlm       drop OTA: + pd, - vref (0.83 VDD) --> ctlt
 bias: nb (unit mirror), nbs (I0 = 30 uA replica of the sink), vref
```

## Results

All figures below are from the schematic (transistors, junction areas, estimated wire loads with the
kit's cparasitic element) by `signoff run signoff/sumrix.toml` in a clean clone through `.ci/run`, at
the five locked corners, on 2026-12-21, before the core was drawn, so no figure is from an extracted layout. The 40 mismatch samples
run at ss_cold. The core's layout is described in `doc/layout.rst`, and its own configuration
`signoff/core.toml` checks it (DRC, LVS and the main TIA's bandwidth on the extraction).

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Status |
|---|---|---|---|---|---|---|---|
| zt, differential transimpedance at 10 MHz (dBOhm) | >= 60 | 63.98 | 63.81 | 65.37 | 62.64 | 63.87 | met |
| bw, -3 dB bandwidth (GHz) | >= 0.9 | 1.600 | 1.157 | 1.091 | 2.099 | 1.625 | met |
| bw_stretch (GHz) | >= 1.4 | 1.600 | 1.157 | 1.091 | 2.099 | 1.625 | missed at ss_cold and ss_hot (stretch) |
| peaking (dB) | <= 1.5 | 0 | 0 | 0 | 0.03 | 0 | met |
| noise, input-referred, 1 MHz to 1 GHz, .noise estimate (nA) | <= 400 | 312.7 | 360.2 | 354.0 | 310.3 | 324.9 | met |
| mc_flat, samples meeting bw and peaking | >= 38 of 40 | | 40 of 40 | | | | met |
| mc_offset, offset at the pair outputs after the loop (mV) | <= 6 | | 2.37 (worst of 40) | | | | met |
| power, dark (mW) | <= 10 | 4.78 | | | | | met |
| pair_drop (V) | <= 0.25 | 0.204 | 0.183 | 0.184 | 0.224 | 0.224 | met |
| main and main_tt, PRBS7 eye about 0 V (mV) | >= 12 | 30.2 | 29.6 | 34.8 | 25.3 | 29.2 | met |
| loop_pm, offset loop (deg) | >= 60 | 88.6 | 88.2 | 86.9 | 90.4 | 88.3 | met |
| drop_pm, drop loop (deg) | >= 60 | 83.8 | 88.5 | 79.7 | 91.0 | 81.5 | met |
| tia_pm, main TIA shunt loop (deg) | >= 50 | 68.9 | 64.9 | 67.7 | 71.3 | 74.7 | met |
| startup, from a 1 us supply ramp (us) | <= 20 | 3.72 | 6.33 | 4.95 | 3.06 | 3.74 | met |
| eye, model, noise at 7 sigma (%) | >= 60 | | | | | | open: no model yet |
| model_bw, model against transistors (%) | <= 10 | | | | | | open: no model yet |

The project's own rows (polarity, follower output level, sink headroom at 0 and 50 uA, bandwidth spread
over the samples, operating-point convergence) are met at every corner and are listed in
`signoff/sumrix.toml`. Open items, each with its reason, are in `signoff/pending`, which CI prints.

## Commands

The channel at the typical corner, every bench, with its printed figures:

```
make typical
```

The core layout (`build/layout/sumrix_core.gds`, with KLayout and the kit's PCells), its picture
in `doc/` and the capacitance of its main nets after extraction:

```
make layout
make layout-png
make layout-caps
```

The tests, as CI runs them (pytest, then the core layout and `signoff run` on each configuration in
`signoff/`, then the pending list):

```
make test
```

`.ci/run` installs the Python packages in `requirements.txt` and calls `make test`. The commands need
ngspice, KLayout and the SG13G2 kit under `$PDK_ROOT`, which the machine image carries.

## Sign-off

The project needs the `signoff` command, which is installed on the machine and is the project's
sign-off. It judges the benches in `benches/` against the locked limits in
`signoff/sumrix.limits.toml`. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed stands in `signoff/pending`, which is the state of the project now.
The drawn core has a configuration of its own, `signoff/core.toml` (kind analog), which runs DRC, LVS
and extraction on `build/layout/sumrix_core.gds` and one bench on the extracted core.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit per file: `sumrix`, `sumrix_core`, `sumrix_tia`, `sumrix_pair`, `sumrix_follower`, `sumrix_ota`, `sumrix_bias` |
| `benches/` | ngspice testbenches, the photodiode and load fixture, the PRBS7 generator and the scripts that read waveforms |
| `model/` | the Butterworth error budget (`python3 -m model.budget --corner ss_cold`), device characterisation, measurement code |
| `layout/` | the KLayout script that draws `sumrix_core`, its picture script, the capacitance summary of its extraction |
| `tests/` | pytest cases, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the channel's configuration and locked limits, the core's configuration, the pending list |
| `doc/` | design review, failure notes, core layout note |
