# SUMRIX

SUMRIX is the receiver slice of a chip-to-chip optical link in IHP SG13G2. A 500 fF photodiode drives a
shunt-feedback CMOS inverter TIA with rsil feedback. A matched dummy TIA, whose input carries a 550 fF
cmim for the photodiode and its pad, gives the reference side. A pseudo-differential pair of rsil-loaded NMOS common-source stages
takes the difference of the two TIA outputs, and NMOS source followers drive the limiting amplifier
(100 fF per side). Both inverters run from `vddi`, a supply filtered by a series rppd and MOS
decoupling, so that a supply move near 1 GHz reaches them attenuated. Three slow loops hold the
operating point. The offset loop drives an NMOS sink at the TIA input and removes the average
photocurrent, and the drop loop holds the pair's load drop at 0.17 VDD through the tail device Mt;
both use one Miller two-stage OTA whose NMOS output stage is referred to vss. The drop loop senses
the mean of the two pair outputs through two equal resistors, so both outputs carry the same load.
The output loop moves current between the followers' trim sinks and takes out their offset. Its
single-stage OTA is sized for offset (a weakly inverted PMOS pair over a long NMOS mirror) and gives
outn's trim sink its mirror's diode level, at which ctlf balances; a timer holds ctlf at that level
while the supply ramps and the other loops settle.

Rf in both TIAs is an rsil network trimmed per part against rsil's process spread: a tap splits
it, and three legs switched by the static pins `trim0` to `trim2` lie across its lower part. The
code is the one that a test at 27 C picks from the rsil sheet resistance, held over temperature
(`benches/trim.inc`); all legs off serves the lowest sheet resistance.

Two more static pins set the mode. `en` low powers the slice down: every current stops, the
inverters' supply header opens, outp is pulled to vss and outn to vdd, and each follower's drain is
cut from vdd. The header's gate ramps over about 1.5 us at power-up, so the decoupling charges
without a large inrush. `lg` high is the low-gain mode for short links with strong light: an NMOS
switch across Rf in both TIAs lowers the transimpedance by 11 to 18 dB, a short sink lets the
offset loop take up to 500 uA of average light (1 mA pp), and the drop loop holds a lower drop.

The supply is 1.2 V (1.08 to 1.32 V) and the junction temperature 0 to 85 C. Every device is an sg13_lv
MOS, rsil, rppd, rhigh or cap_cmim from the kit.

```
 photodiode    pad                 trim0..2, lg leg (both TIAs alike)
 I || 500f ---[  ]--- in ---[ main TIA ]---- tm ---> Mcs ---> pm ---> [follower] ---> outp
                       |          |                   |                   | trim (ctlf)
           sink (ctlm), lg sink   vddi <- [filter] <- header (en) <- vdd  |
                                  |                   cs --- Mt (ctlt)    |
 cmim 550f ---------- ind ---[ dummy TIA ]--- td ---> Mcs ---> pd ---> [follower] ---> outn
                       |                                                  trim (ctlr)
                  sink (nbs)

 offset OTA: + pm, - pd  --> ctlm       drop OTA: + (pm + pd) / 2, - vref (0.83 VDD) --> ctlt
 output OTA (single stage): + outp, - outn --> ctlf, its diode level --> ctlr
 loop network: the two averaging resistors, 2.4 pF from ctlm to vss (as nbs carries)
 bias: nb (unit mirror), nbs (I0 = 30 uA replica of the sink), vref (0.855 VDD with lg high)
 en low: bias, OTAs, tail and sinks off, header open, follower drains cut, outp low, outn high
```

The top level is instantiated as

```
XRX in outp outn trim0 trim1 trim2 en lg vdd vss sumrix
```

| Pin | Direction | Level |
|---|---|---|
| `in` | input | photocurrent into the TIA's trip point, 0.50 to 0.59 V |
| `outp`, `outn` | output | differential to the limiting amplifier, 100 fF each |
| `trim0`, `trim1`, `trim2` | static CMOS input | 0 or `vdd`; the code of `benches/trim.inc`, `trim0` the lowest bit |
| `en` | static CMOS input | 0 or `vdd`; high runs the slice, low powers it down |
| `lg` | static CMOS input | 0 or `vdd`; high selects the low-gain mode |
| `vdd`, `vss` | supply | 1.08 to 1.32 V, ground |

## Results

Every figure below is from `signoff run signoff/sumrix.toml` on 2026-12-22, at the six corners of
`signoff/sumrix.toml` (the five locked corners and ss_bcs_cold, slow MOS with the lowest rsil at
0 C and 1.08 V), made by the clean-clone run of `.ci/run` at commit bd64588. The clean-clone run at
commit 9ddfa8a, which changed only docs, printed the same figures and took 9 min 23 s on 8 cores and
49 CPU minutes. "extraction"
marks a transistor-level bench on the extracted core (`build/layout/sumrix_core.gds`, capacitance
only) with the supply filter, the followers, the three OTAs, the loop network and the bias on the
schematic, and with estimated loads for the wires between cells; signoff labels such a mixed
netlist "on the schematic" in its table. "model" marks a figure of the channel model, which the
bench `model` fits from the same netlist at the same corner and sample. The 40 mismatch samples
run at ss_cold, and for eye_mismatch at ff_cold too. Rows with a light level or ramp (`at`) give their worst value at each corner.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | ss_bcs_cold | Source | Status |
|---|---|---|---|---|---|---|---|---|---|
| zt, differential transimpedance at 10 MHz (dBOhm) | >= 60 | 66.11 | 65.79 | 66.68 | 66.11 | 67.16 | 64.05 | extraction | met |
| bw, -3 dB bandwidth (GHz) | >= 0.9 | 1.304 | 0.953 | 0.930 | 1.552 | 1.202 | 1.066 | extraction | met |
| bw_stretch (GHz) | >= 1.4 | 1.304 | 0.953 | 0.930 | 1.552 | 1.202 | 1.066 | extraction | missed at tt, ss_cold, ss_hot, ff_hot, ss_bcs_cold (stretch) |
| peaking, whole sweep from 1 kHz (dB) | <= 1.5 | 0.81 | 0.80 | 0.82 | 0.22 | 0.36 | 0.44 | extraction | met |
| noise, input-referred, 1 MHz to 1 GHz, .noise estimate (nA) | <= 400 | 285.4 | 344.4 | 351.3 | 261.3 | 279.2 | 343.4 | extraction | met |
| mc_flat, samples meeting bw and peaking | >= 38 of 40 |  | 40 of 40 |  |  |  |  | extraction | met |
| mc_offset, offset at the pair outputs after the loop (mV) | <= 6 |  | 1.40 (worst of 40) |  |  |  |  | extraction | met |
| power, dark (mW) | <= 10 | 4.93 |  |  |  |  |  | extraction | met |
| pair_drop (V) | <= 0.25 | 0.204 | 0.183 | 0.183 | 0.224 | 0.224 | 0.183 | extraction | met |
| main and main_tt, PRBS7 eye about 0 V (mV) | >= 12 | 38.3 | 36.9 | 41.3 | 37.8 | 43.2 | 29.5 | extraction | met |
| loop_pm, offset loop (deg) | >= 60 | 88.8 | 89.0 | 88.8 | 88.7 | 88.3 | 88.5 | extraction | met |
| drop_pm, drop loop (deg) | >= 60 | 86.0 | 89.0 | 86.3 | 85.1 | 84.1 | 89.6 | extraction | met |
| tia_pm, main TIA shunt loop (deg) | >= 50 | 60.4 | 59.2 | 59.9 | 69.0 | 72.4 | 61.6 | extraction | met |
| startup, from a 1 us supply ramp (us) | <= 20 | 9.17 | 13.63 | 15.84 | 6.05 | 6.96 | 9.97 | extraction | met |
| eye, 7 sigma of the whole output noise, 1 MHz to 10 GHz (%) | >= 60 | 66.2 | 68.0 | 69.6 | 62.9 | 67.4 | 64.6 | model | met |
| model_bw, model against the channel (%) | <= 10 | 8.45 | 4.00 | 1.77 | 5.57 | 1.18 | 2.67 | model and extraction | met |
| model_noise, output noise to 10 GHz against the channel (%) | <= 10 | 2.36 | 1.84 | 2.66 | 0.82 | 2.03 | 1.11 | model and extraction | met |
| eye_mismatch, model eye of each of the 40 samples (%) | >= 60 |  | 66.39 (worst of 40) |  | 61.22 (worst of 40) |  |  | model | met |
| psr, worst (outp - outn) / vdd, 1 MHz to 1 GHz (dB) | <= -20 | -34.5 | -23.1 | -22.1 | -22.3 | -21.6 | -22.6 | extraction | met |
| balance, pm against pd load, 1 MHz to 1 GHz (%) | <= 1 | 0.039 | 0.039 | 0.040 | 0.036 | 0.034 | 0.039 | extraction | met |
| startup_slow, from a 100 us supply ramp (us) | <= 120 | 82.9 | 105.5 | 96.8 | 71.0 | 74.7 | 109.7 | extraction | met |
| startup_dark, 1 us ramp, no light (us) | <= 20 | 9.20 | 13.67 | 16.23 | 6.06 | 7.04 | 10.01 | extraction | met |
| out_cm, follower output level (V) | >= 0.2 | 0.569 | 0.438 | 0.481 | 0.675 | 0.713 | 0.430 | extraction | met |
| loop_flat, offset loop sensitivity peak (dB) | <= 0.5 | 0.28 | 0.23 | 0.18 | 0.41 | 0.30 | 0.22 | extraction | met |
| out_loop_pm, output loop (deg) | >= 60 | 77.3 | 78.3 | 79.8 | 75.8 | 79.3 | 79.0 | extraction | met |
| out_offset, outp - outn without mismatch (mV) | <= 2 | 0.01 | 0.01 | 0.01 | 0.03 | 0.02 | 0.01 | model | met |
| offset_light, pair offset at 50 uA (mV) | <= 6 | 0.02 | 0.14 | 0.03 | 0.03 | 0.69 | 0.15 | extraction | met |
| ctlm_headroom, vdd - ctlm at 50 uA (V) | >= 0.15 | 0.620 | 0.467 | 0.468 | 0.769 | 0.769 | 0.478 | extraction | met |
| trim_code, search's code equals the include's | >= 1 | 1 | 1 | 1 | 1 | 1 | 1 | extraction | met |
| trim_residual, chosen code against the target (%) | -3 to 3 | 0.75 | 0.38 | 0.38 | 1.32 | 1.32 | -1.79 | extraction | met |
| trim_match, dummy against main TIA over the codes (%) | <= 1 | 0.022 | 0.093 | 0.093 | 0.038 | 0.038 | 0.111 | extraction | met |
| trim_band_top_bw, worst part at 85 C and 1.08 V (GHz) | >= 0.9 | 1.044 | 0.911 | 0.911 | 1.137 | 1.137 | 0.920 | extraction | met |

The rows from psr down are the project's own. The trim rows are figures of the bench `trim`, which
searches the code at 27 C and 1.2 V on each corner's process and passives, and runs each code's
band top at 85 C and 1.08 V on the corner's transistors. With the trimmed Rf the eye, whose sigma is
the whole output noise from 1 MHz to 10 GHz, is met at every corner. eye_mismatch, the same eye in
each of the 40 mismatch samples at ss_cold and at ff_cold (the corner of the lowest nominal eye), is
met since the output loop has its own OTA sized for offset; `doc/budget.rst` (section Output offset)
gives that offset term by term against the samples, and `doc/failures.rst` the steps to it and a
run with a seed the design never used. The stretch bandwidth of 1.4 GHz is out of reach for this architecture within the noise
limit (`doc/design_space.rst`). The other project rows (polarity, sink headroom at 0 and 50 uA,
bandwidth spread over the samples, operating-point convergence of the ac, noise,
psr, balance and prbs benches) are met at every corner and are listed in `signoff/sumrix.toml`.
The rows from standby to inrush_dip are the bench `powerdown`, one transient with `en` low, then
high, low and high again, and vdd fed through 1 Ohm and 1 nH. The rows ending in `_lg` run the
same benches as their high-gain rows with `lg` high, offset_lg and the headroom rows at 500 uA of
light. The overload rows are the bench `overload`, PRBS7 at 100 uA pp in high gain and 1 mA pp in
low gain from the operating point at the pattern's mean, and mode_change steps `lg` with a PRBS7
burst running, at ss_hot, the slowest corner of `make mode-change`. The seven circuit faults and
the layout fault in `tests/faults/` are each caught.

The same CI run signs off the drawn core alone: `signoff run signoff/core.toml` ends SIGNOFF PASS with
no DRC error, an LVS match, the main TIA's bandwidth from `in` to `tm` on the extraction (at least
1.0 GHz at tt, ss_hot and ff_cold) and the planted layout fault caught by LVS. The crossings of the
corner ranges, run once outside CI with `make crossings` on the extracted core, are in
`doc/crossings.rst`. They miss one row: at fast MOS with the highest rsil the trim search picks
code 5 where the include gives 6, since the switches conduct better there; that part runs with Rf
4.6 percent under its target and keeps every other row (`doc/failures.rst`).

The datasheet, with the ports and levels, the supply rejection against the photodiode capacitance,
the model's parameters at every corner and the main curves, is `doc/datasheet.rst`.

## Commands

The channel at the typical corner, every bench, with its printed figures:

```
make typical
```

The dynamic range of each mode at every corner, and the loops' settling after a change of `lg`,
outside CI (about 100 and 20 CPU minutes), written to `doc/dynamic_range.rst` with its plot and to
`doc/mode_change.rst`:

```
make dynamic-range
make mode-change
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

The channel model at one corner: the bench `model` fits the blocks from the signoff netlist and
prints the eye, its closures, the bandwidth and noise errors and the fitted parameters:

```
signoff sim signoff/sumrix.toml model --corner ss_hot --samples 0
```

The bench `trim` checks the feedback trim at one corner in one ngspice deck. It runs every code at
27 C and 1.2 V on the corner's process and rsil and picks the code whose main-TIA transimpedance at
10 MHz lies nearest the target of 959 ohm (code 0 on tt MOS at the lowest rsil). That code must be
the one `benches/trim.inc` gives. Each code whose rsil band lies within the kit's range is then run
at the top of its band at 85 C and 1.08 V, where its Rf is highest, for the channel's bandwidth.

| Figure | Meaning |
|---|---|
| `code`, `include_code`, `code_match` | code of the search, code of `benches/trim.inc`, 1 when they agree |
| `residual_pct` | chosen code's transimpedance against the target (signed) |
| `boundary_margin_pct` | distance of the corner's rsil sheet resistance from the nearest threshold |
| `zt_ohm_N` | main-TIA transimpedance at 10 MHz of code N |
| `band_top_bw_ghz_N`, `worst_band_top_bw_ghz` | channel bandwidth of code N at its band top, and the lowest of them |
| `match_pct` | largest difference of the dummy TIA's response from the main one's over the eight codes |

```
signoff sim signoff/sumrix.toml trim --corner ss_hot --samples 0
```

The error budget against the circuit as built, with the cost of the feedback trim (`doc/budget.rst`), the design space at ss_hot
(`doc/design_space.rst` and its plot), and the datasheet's curves and tables from the spec folder
of a signoff run (`doc/datasheet_*.png`, `doc/datasheet_results.rst`, `doc/datasheet_model.rst`).
`make datasheet` reads `build/signoff/sumrix/spec` and runs `signoff run signoff/sumrix.toml`
first when that folder is missing; `DATASHEET_SPEC=FOLDER` names another run's spec folder:

```
make budget
make design-space
make datasheet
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
sign-off. It judges the benches in `benches/` and the model bench against the locked limits in
`signoff/sumrix.limits.toml`. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed stands in `signoff/pending`. Both configurations end SIGNOFF PASS
now, and `signoff/pending` is empty. The drawn core has a configuration of its own, `signoff/core.toml` (kind analog), which runs DRC, LVS
and extraction on `build/layout/sumrix_core.gds` and one bench on the extracted core.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit per file: `sumrix`, `sumrix_core`, `sumrix_tia`, `sumrix_pair`, `sumrix_follower`, `sumrix_ota`, `sumrix_bias`, `sumrix_loopnet`, `sumrix_supply` |
| `benches/` | ngspice testbenches, the photodiode and load fixture, the PRBS7 generator and the scripts that read waveforms |
| `model/` | the channel model (`channel.py`), its command bench and fits (`bench.py`, `fit.py`), the long PRBS7 eye (`eye.py`), the Butterworth error budget and design space, device characterisation, measurement code, the datasheet script |
| `crossings/` | the configuration with the crossing corners and the script that writes `doc/crossings.rst` |
| `layout/` | the KLayout script that draws `sumrix_core`, its picture script, the capacitance summary of its extraction |
| `tests/` | pytest cases, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the channel's configuration and locked limits, the core's configuration, the pending list |
| `doc/` | datasheet and its curves, design review, failure notes, budget and design space, core layout note and picture, crossing results |
