# SUMRIX

SUMRIX is the receiver slice of a chip-to-chip optical link in IHP SG13G2. A 500 fF photodiode drives a
shunt-feedback CMOS inverter TIA with rsil feedback. A matched dummy TIA, whose input carries a 550 fF
cmim for the photodiode and its pad, gives the reference side. A pseudo-differential pair of rsil-loaded NMOS common-source stages
takes the difference of the two TIA outputs, and NMOS source followers drive the limiting amplifier
(100 fF per side). Two slow loops built from one Miller two-stage OTA, whose NMOS output stage is referred
to vss, hold the operating point: the offset loop drives an NMOS sink at the TIA input and removes the
average photocurrent, and the drop loop holds the pair's load drop at 0.17 VDD through the tail device Mt.
The drop loop senses the mean of the two pair outputs through two equal resistors, so both outputs carry
the same load.

The supply is 1.2 V (1.08 to 1.32 V) and the junction temperature 0 to 85 C. Every device is an sg13_lv
MOS, rsil, rppd, rhigh or cap_cmim from the kit.

```
 photodiode    pad
 I || 500f ---[  ]--- in ---[ main TIA ]---- tm ---> Mcs ---> pm ---> [follower] ---> outp
                       |                              |
                  sink (ctlm)                         cs --- Mt (ctlt)
                                                      |
 cmim 550f ---------- ind ---[ dummy TIA ]--- td ---> Mcs ---> pd ---> [follower] ---> outn
                       |
                  sink (nbs)

 offset OTA: + pm, - pd  --> ctlm       drop OTA: + (pm + pd) / 2, - vref (0.83 VDD) --> ctlt
 loop network: the two averaging resistors, 2.4 pF from ctlm to vss (as nbs carries)
 bias: nb (unit mirror), nbs (I0 = 30 uA replica of the sink), vref
```

## Results

Every figure below is from `signoff run signoff/sumrix.toml`, run by `.ci/run` in a clean clone on
2026-12-21, at the six corners of `signoff/sumrix.toml` (the five locked corners and ss_bcs_cold,
slow MOS with the lowest rsil at 0 C and 1.08 V). Every row simulates the extracted core
(`build/layout/sumrix_core.gds`, capacitance only) with the follower, both OTAs, the loop network and
the bias on the schematic, and with estimated loads for the wires between cells. signoff labels
such a mixed netlist "on the schematic" in its table. The 40 mismatch samples run at ss_cold on the
same netlist. No figure is from the model yet.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | ss_bcs_cold | Status |
|---|---|---|---|---|---|---|---|---|
| zt, differential transimpedance at 10 MHz (dBOhm) | >= 60 | 65.18 | 65.20 | 66.73 | 63.90 | 65.00 | 61.72 | met |
| bw, -3 dB bandwidth (GHz) | >= 0.9 | 1.431 | 1.044 | 0.964 | 1.864 | 1.466 | 1.215 | met |
| bw_stretch (GHz) | >= 1.4 | 1.431 | 1.044 | 0.964 | 1.864 | 1.466 | 1.215 | missed at ss_cold, ss_hot and ss_bcs_cold (stretch) |
| peaking (dB) | <= 1.5 | 0 | 0.12 | 0 | 0 | 0 | 0.07 | met |
| noise, input-referred, 1 MHz to 1 GHz, .noise estimate (nA) | <= 400 | 291.7 | 337.9 | 338.6 | 286.2 | 303.1 | 378.8 | met |
| mc_flat, samples meeting bw and peaking | >= 38 of 40 | | 40 of 40 | | | | | met |
| mc_offset, offset at the pair outputs after the loop (mV) | <= 6 | | 2.66 (worst of 40) | | | | | met |
| power, dark (mW) | <= 10 | 4.83 | | | | | | met |
| pair_drop (V) | <= 0.25 | 0.204 | 0.184 | 0.184 | 0.224 | 0.224 | 0.184 | met |
| main and main_tt, PRBS7 eye about 0 V (mV) | >= 12 | 35.6 | 34.5 | 41.9 | 30.2 | 34.2 | 23.0 | met |
| loop_pm, offset loop (deg) | >= 60 | 83.6 | 83.5 | 81.7 | 85.7 | 83.3 | 84.0 | met |
| drop_pm, drop loop (deg) | >= 60 | 73.6 | 85.7 | 69.7 | 71.8 | 71.3 | 89.7 | met |
| tia_pm, main TIA shunt loop (deg) | >= 50 | 68.0 | 63.5 | 66.8 | 70.5 | 74.0 | 63.3 | met |
| startup, from a 1 us supply ramp (us) | <= 20 | 3.66 | 5.42 | 6.39 | 2.42 | 3.27 | 4.57 | met |
| psr, worst (outp - outn) / vdd, 1 MHz to 1 GHz (dB) | <= -20 | -37.9 | -15.5 | -14.5 | -14.8 | -14.3 | -17.2 | unmet, out of reach after three attempts (pending) |
| balance, pm against pd load, 1 MHz to 1 GHz (%) | <= 1 | 0.036 | 0.048 | 0.062 | 0.046 | 0.031 | 0.043 | met |
| startup_slow, from a 100 us supply ramp (us) | <= 120 | 81.7 | 104.1 | 91.4 | 70.2 | 63.2 | 98.7 | met |
| startup_dark, 1 us ramp, no light (us) | <= 20 | 3.67 | 5.43 | 6.55 | 2.41 | 3.26 | 4.54 | met |
| eye, model, noise at 7 sigma (%) | >= 60 | | | | | | | open: no model yet |
| model_bw, model against transistors (%) | <= 10 | | | | | | | open: no model yet |

The rows psr, balance, startup_slow and startup_dark are the project's own. psr misses near 1 GHz
at every corner off the typical cap corner, because the dummy's cmim follows the cap corner and the
off-chip photodiode does not; at 1 MHz every corner reads -33 dB or better. The analysis and the
three attempts are in `doc/failures.rst` and `doc/attempts/`. The other project rows (polarity,
follower output level, sink headroom at 0 and 50 uA, bandwidth spread over the samples at 0.31
percent, operating-point convergence of the ac, noise, psr and balance benches) are met at every
corner and are listed in `signoff/sumrix.toml`. Open items, each with its reason, are in
`signoff/pending`, which CI prints.

The same CI run signs off the drawn core alone: `signoff run signoff/core.toml` ends SIGNOFF PASS with
no DRC error, an LVS match, the main TIA's bandwidth from `in` to `tm` on the extraction (at least
1.0 GHz at tt, ss_hot and ff_cold) and the planted layout fault caught by LVS. The crossings of the
corner ranges, run once outside CI with `make crossings` on the extracted core, break no row but psr
(`doc/crossings.rst`).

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

Each block's shortest bench at the four crossings of the corner ranges (slow MOS with the lowest
rsil at 0 C and 1.08 V, fast with the highest at 85 C and 1.32 V, fast at 85 C and 1.08 V, slow at
0 C and 1.32 V), once and outside CI, written to `doc/crossings.rst`:

```
make crossings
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
| `spice/` | one subcircuit per file: `sumrix`, `sumrix_core`, `sumrix_tia`, `sumrix_pair`, `sumrix_follower`, `sumrix_ota`, `sumrix_bias`, `sumrix_loopnet` |
| `benches/` | ngspice testbenches, the photodiode and load fixture, the PRBS7 generator and the scripts that read waveforms |
| `model/` | the Butterworth error budget (`python3 -m model.budget --corner ss_cold`), device characterisation, measurement code |
| `crossings/` | the configuration with the crossing corners and the script that writes `doc/crossings.rst` |
| `layout/` | the KLayout script that draws `sumrix_core`, its picture script, the capacitance summary of its extraction |
| `tests/` | pytest cases, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the channel's configuration and locked limits, the core's configuration, the pending list |
| `doc/` | design review, failure notes, core layout note and picture, crossing results |
