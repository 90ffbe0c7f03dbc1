# Data slicer for a 1.6 Gb/s half-rate receiver on IHP SG13G2

The slicer is the data sampler of one half of a 1.6 Gb/s half-rate serial receiver. It is
a double-tail latch-type sense amplifier clocked at 800 MHz, so it samples every second
bit centre. Its input offset is cancelled at power-on by a successive-approximation
search in SystemVerilog, which enables binary-weighted PMOS devices in parallel with the
precharge transistors of the first stage. Nothing capacitive is added to the integration
nodes. Every device is sg13_lv, and the supply range is 1.08 V to 1.32 V over -40 C to
105 C.

The analog core is drawn whole in one KLayout script, and every row of the sign-off is
judged on its flat extraction. The schematics of the leaves carry no wire loads, because
the layout versus schematic check compares them with the drawing.

## Block diagram

```
            cal          en_p[4:0], half_p      en_n[4:0], half_n
             |                   |                    |
inp ------ cm_tie --- xp --+   trim_array (p)      trim_array (n)
inn ------   |    --- xn --+       | di_p  ^ ckd       | di_n  ^ ckd
            vcm            |       v       |           v       |
                           +--> first_stage -----> second_stage ---> sr_latch --> q
clk --> clock_buffer --- ck -------^                   ^ ckb
                     |-- ckb --------------------------+
                     \-- ckd --> trim tiles
q --> slicer_cal --> en_p, en_n, half_p, half_n, cal, code[5:0], flag, done
```

| Block | File | Function |
|---|---|---|
| first_stage | `spice/first_stage.spice` | NMOS input pair into di_p and di_n, clocked tail, PMOS precharge |
| trim_array | `spice/trim_array.spice` | bits of 1, 2, 4, 8 and 16 units on di, each unit one PMOS finger of 0.18 um by 0.14 um in a tile of its own whose NAND of the bit's enable and ckd drives that unit alone, a half tile enabled while cal is high on the side being trimmed, and a pedestal of two fingers always enabled through an inverter of ckd; written by `tools/trim_array.py` |
| second_stage | `spice/second_stage.spice` | transfer pair on di, cross-coupled inverters on a clocked PMOS tail |
| sr_latch | `spice/sr_latch.spice` | inverters on out_p and out_n into two cross-coupled NAND2 gates, which hold q while both outputs of the second stage sit low in reset |
| clock_buffer | `spice/clock_buffer.spice` | ck in phase, ckb inverted with aligned edges, ckd for the trim tiles |
| cm_tie | `spice/cm_tie.spice` | series gates from the pins in data mode, shunt gates to vcm during calibration, one impedance in both modes |
| slicer_core | `spice/slicer_core.spice`, `layout/slicer_core.py` | the six blocks above joined, the drawn cell |
| slicer | `spice/slicer.spice` | the core and the calibration logic joined |
| slicer_cal | `rtl/slicer_cal.sv` | the search, the half units of the side being trimmed, the held code, flag, done and the tester override |
| slicer_model | `model/slicer_model.sv` | real-number model of the analog slicer, for the logic bench, the model bench and the yield run |

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 V to 1.32 V |
| inp, inn | in | data, 0.85 V common mode |
| vcm | in | calibration common mode, 0.85 V |
| clk | in | 800 MHz, full swing, 50 ps edges from 50 ohm |
| rst_n | in | starts a search when released |
| force, force_code[5:0] | in | tester override of the code, acting once done is high |
| q | out | sliced data, rated with one sg13g2_buf_1 input as its load |
| code[5:0], flag, done | out | held code (two's complement), out-of-range flag, search finished |

## Layout

`layout/slicer_core.py` draws the six blocks from the kit's PCells as subcells of
`slicer_core` and joins them with straight wires (`make gds` writes
`build/gds/slicer_core.gds`). The core is 90.8 um by 58.2 um.

![slicer_core](doc/slicer_core_layout.png)

| Block | Floorplan and matching |
|---|---|
| first_stage | input pair as one common-centroid row of 16 fingers of 0.75 um by 0.4 um with a dummy finger at each end, di buses crossing once at the centre, tail below, precharge pair mirrored at the top |
| trim_array | one tile cell (a unit finger, its NAND and its gate net) placed 31 times for the units and once each for the half and pedestal tiles, in two rows facing each other across a narrow di strap, bits split about the centre and between the rows; ckd fed to the middle of each row; the enables and the feet of bits 1 to 4 in a Metal2 channel above and below the rows, the enables next to the tiles and each foot after a vss shield, because a disabled bit's foot floats; one cell, placed unmirrored on the di_p side and mirrored on the di_n side, each abutting the first stage |
| second_stage | symmetric about the centre line, pairs on shared diffusion |
| sr_latch, clock_buffer | one row each above the second stage; ck, ckb and ckd each routed with a mirror image about the centre line, so that they couple alike to di_p and di_n |
| cm_tie | series and shunt gates of four fingers side by side, an nmos row under a pmos row, in two mirrored halves about the cal inverter; the rppd and rsil resistors with a dummy at each end |

Every N+ area outside a well lies within 7.86 um of a substrate tie, against 20 um, and
every wide line keeps the kit's wide-metal spacing: the least space beside a Metal1 line
wider than 0.3 um over a run above 1 um is 0.22 um, against 0.22 um (`make layout-rules`,
which CI runs; figures from the drawing of the commit that carries this text). The
kit's deck writes M1.e, M1.f, Mn.e and Mn.f as a separation of the metal from its own wide
part. Under KLayout 0.30.8 that form gives no marker between two wide lines: the kit's
`run_drc.py`, Metal1 table, on two 0.31 um lines 0.18 um apart over 8.9 um reports nothing,
and it reports a 0.31 um line 0.21 um from a 0.2 um line. `make layout-rules` measures
these rules from the edges of the wide lines to every metal edge, and its tests include two
wide lines.

## Results

Corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C) and ff_hot (1.32 V, 105 C), and a
cell with three values gives them in that order. The columns come from these runs:

| Column | Runs |
|---|---|
| Schematic | the leaves' schematics, which carry no wire loads since the core was drawn, joined by `spice/slicer_core.spice`, for the benches without mismatch samples (`signoff sim signoff/slicer.toml trim steps delay power noise kickback --schematic --corner tt,ss_cold,ff_hot` on commit 30b7b1e) |
| Extracted core | the clean clone's `.ci/run` of commit b846a65, whose `signoff run` simulated the flat Magic extraction of `slicer_core` in every row, `signoff/trim_cold.toml` included |
| Model and logic | the model bench and `make yield` of the same run, and the logic rows, which simulate no circuit, of the same run |

Margins are those of the extracted column. The noise row and the model's noise take their
density from .noise of the first stage and its input switches on their schematics, over
the integration window of the extracted core. The sign-off's own table labels the rows
of `signoff/slicer.toml` "on the schematic" although their runs simulate `slicer_core,
extracted by Magic`, because every bench of the core also holds the kit's sg13g2_buf_1 as
the load of q. This fault of the tool is listed in `signoff/pending`. The C_di row,
printed by the trim bench, tells the two netlists apart.

| Row | Limit | Schematic | Extracted core | Model and logic | Margin |
|---|---|---|---|---|---|
| Bit errors after calibration, tt, 3 samples | 0 |  | 0 |  | met |
| Bit errors after calibration, every corner, 3 samples | 0 |  | 0 |  | met |
| Bits compared | at least 127 |  | 127 |  | met |
| Residual offset, 12 samples a corner | ±3 mV |  | -1.56 to 1.94 mV tt, -2.19 to 1.94 mV ss_cold, -1.31 to 1.56 mV ff_hot |  | 0.81 mV |
| Trim range, 0 to +31 | at least 40 mV | 47.60, 47.87, 46.78 mV | 45.41, 45.96, 49.24 mV |  | 5.41 mV |
| Trim range, 0 to -31 | at least 40 mV | 47.60, 47.87, 47.05 mV | 46.50, 46.78, 50.33 mV |  | 6.50 mV |
| Mean trim step | at most 2 mV | 1.54, 1.54, 1.51 mV | 1.48, 1.50, 1.61 mV |  | 0.39 mV |
| Trim range at -40 C, tt and ff (bcs), 1.08 V and 1.32 V, to +31 and to -31 (own rows, `signoff/trim_cold.toml`) | at least 40 mV |  | 42.13 to 44.32 mV, 42.95 to 45.14 mV |  | 2.13 mV |
| Mean trim step at those four crossings (own row) | at most 2 mV |  | 1.37 to 1.44 mV |  | 0.56 mV |
| Largest step from -3 to +3 and at the carries from 7, 15 and 23 (own row) | at most 2 mV | 1.89, 1.82, **2.36** mV | **2.14, 2.05, 2.33 mV** |  | not met |
| Clock-to-Q, slicer configuration, q loaded by one sg13g2_buf_1 input, clk edges of 50 ps | at most 500 ps | 277.5, 428.0, 273.8 ps | 315.6, 478.6, 252.2 ps |  | 21.4 ps |
| Clock-to-Q, slicer_core configuration, same load and edges | at most 500 ps |  | 315.1, 478.1, 251.7 ps |  | 21.9 ps |
| Delay penalty at code ±31 | at most 30 ps | 12.4, -3.2, **37.9** ps | 7.5, 4.5, 7.4 ps |  | 22.5 ps |
| Power at tt | at most 500 uW | 322.1 uW | 473.2 uW |  | 26.8 uW |
| Offset shift at -40 C and 105 C, 10 samples at tt | ±5 mV |  | -1.38 to 2.38 mV |  | 2.62 mV |
| Model held code less transistor held code, 4 samples a corner | ±1 code |  |  | 0 to 1 tt, -1 to 1 ss_cold, 0 ff_hot (model against extracted core) | met |
| Held code less screened code (own row), 4 samples a corner | ±1 code |  | -1 to 0 tt, 0 ss_cold, 0 ff_hot |  | met |
| Model residual less transistor residual (own row), 4 samples a corner | ±0.5 mV |  |  | **-0.31 to 1.37 mV tt**, **-1.60 to 1.87 mV ss_cold**, -0.24 to 0.15 mV ff_hot | not met |
| Logic bench failures | 0 |  |  | 0 (model and RTL) | met |
| Outputs unknown after reset, Icarus | 0 |  |  | 0 (RTL) | met |
| Flow: routing violations, setup and hold slack, slow and fast, 5 % derate | 0, at least 0 ns |  |  | 0, +0.0515 ns, +0.093 ns (routed logic) | 0.0515 ns |
| Half-unit step over the local step at -25, 0 and +25 (own row) | 0.4 to 0.6 | **1.00, 1.01, 1.01** | **1.01, 1.02, 1.02** |  | not met |
| Largest voltage across any sg13_lv device of the core, search and forced codes (own row) | at most 1.6 V |  | 1.427, 1.321, 1.523 V |  | 0.077 V |
| Kickback at xp, xn during the search (stretch) | at most 3 mV | **56.3, 37.6, 73.0 mV** | **37.2, 23.5, 49.4 mV** |  | not met |
| Kickback at the pins during data (printed beside it) |  |  | 2.1, 2.1, 2.1 mV |  |  |
| Input-referred noise (stretch) | at most 1 mV rms | 0.50, 0.41, 0.57 mV | 0.43, 0.34, 0.49 mV |  | 0.51 mV |
| C_di, di_p and di_n at code 0 (printed by the trim bench) |  | 15.7, 15.8, 15.8 fF | 27.8, 27.9, 27.7 fF |  |  |
| Yield within ±3 mV, model, 10,000 draws a corner |  |  |  | 100.00 %, 100.00 %, 99.97 % |  |

The core passes DRC and LVS (343 devices on each side once netgen merges parallel
fingers, 425 extracted devices) in `signoff/slicer_core.toml`, which signs off (SIGNOFF
PASS). Its planted layout fault (the first unit of the upper row with its drain off di)
fails LVS. The planted faults of `signoff/slicer.toml` are all caught: eight units of bit
4 left out of their slots (trim_range_pos 38.85 mV to 41.86 mV, below 40 mV at tt and
ss_cold), the ckd inverter drawn at the size of ckb (trim_lsb 4.06 mV to 4.28 mV), and a
majority of four decisions in the logic (one logic bench failure). The misses that
remain, the half ratio, the model's residual, the largest step and the kickback stretch
row, are listed in `signoff/pending` with their figures.

Bold figures miss their limit. The schematic column is another operating point, not the
design's: the drawn wiring nearly doubles the capacitance of di (15.7 fF against 27.7 fF
to 27.9 fF) and lengthens the integration window (98.9 ps against 140.4 ps at tt, noise
bench), and the sizes are set on the extracted core, which the rows judge. Without the
wiring the delay penalty at ff_hot passes 30 ps.

The half unit is drawn as a unit (note on the trim law of
the drawn core), so the search leaves the residual within one local step of zero rather
than half of one; the residual row keeps 0.81 mV of margin over the 36 samples. The model
then agrees with the transistors' residual only where it holds their code (note on the
model's residual).

### Crossings

Run once on the extracted core with `make crossings` (configuration
`signoff/crossings.toml`), outside CI, on commit b846a65:

| Corner | Range +31 / -31 | Mean step | Largest step | Smallest step | Half ratio | Clock-to-Q | Penalty | Device voltage |
|---|---|---|---|---|---|---|---|---|
| sf, 1.2 V, 27 C | 50.6 / 51.7 mV | 1.65 mV | **2.20 mV** | 1.40 mV | 1.02 | 311.0 ps | 9.2 ps | 1.424 V |
| fs, 1.2 V, 27 C | 42.7 / 43.2 mV | 1.39 mV | **2.02 mV** | 1.16 mV | 1.02 | 320.6 ps | 7.7 ps | 1.425 V |
| ff, 1.08 V, 105 C | 48.7 / 49.5 mV | 1.58 mV | **2.27 mV** | 1.35 mV | 1.01 | 321.2 ps | 6.9 ps | 1.258 V |
| ss, 1.32 V, -40 C | 44.6 / 45.7 mV | 1.46 mV | **2.05 mV** | 1.21 mV | 1.01 | 305.3 ps | 9.5 ps | 1.578 V |
| ss with bcs passives, 1.08 V, -40 C | 45.4 / 46.0 mV | 1.47 mV | 1.98 mV | 1.30 mV | 1.02 | 476.5 ps | 3.5 ps | 1.325 V |
| ff with wcs passives, 1.32 V, 105 C | 50.3 / 51.4 mV | 1.64 mV | **2.42 mV** | 1.30 mV | 1.02 | 252.9 ps | 7.6 ps | 1.519 V |

The trim bench alone at the other crossings of the supply and temperature ends, the
four cold ones from `signoff/trim_cold.toml` in the clean clone's CI and the four hot
ones from `make crossings` on the same commit:

| Transistors and passives | 1.08 V, -40 C | 1.32 V, -40 C | 1.08 V, 105 C | 1.32 V, 105 C |
|---|---|---|---|---|
| tt | 44.3 / 45.1 mV, 1.44 mV | 42.9 / 44.0 mV, 1.40 mV | 50.3 / 51.4 mV, 1.64 mV | 49.5 / 50.6 mV, 1.61 mV |
| ss, wcs | ss_cold (results) | ss, 1.32 V, -40 C (above) | 53.1 / 53.9 mV, 1.73 mV | 51.4 / 52.5 mV, 1.68 mV |
| ff, bcs | 42.1 / 42.9 mV, 1.37 mV | 42.9 / 44.0 mV, 1.40 mV | ff, 1.08 V, 105 C (above) | ff_hot (results) |

Each cell gives the ranges to +31 and to -31 and the mean step. Every crossing meets
both ranges, the mean step, the delay, the penalty and the device voltage. The largest
step, next to code 0, passes 2 mV at every crossing of the first table but ss with bcs
passives (1.98 mV), by up to 0.42 mV at ff with wcs passives, and stands in
`signoff/pending` (crossing_largest_step); the
half ratio misses its own row at every crossing, as at the three corners.

The slice bench gave no bit error in three samples at ss with 1.32 V and -40 C (held codes
-8, 4 and -3) and at ff with 1.08 V and 105 C (held codes -9, 6 and -11; `signoff sim
signoff/crossings.toml slice --corner ss_high_cold,ff_low_hot --samples 3` in the same
run).

### Trim sweep

The sweep bisects the threshold at every code of four mismatch samples at tt on the
extracted core, to 0.03 mV (`make sweep` on commit 031b064, an earlier drawing of the
core with units 0.15 um wide; no sweep of a core with units 0.18 um wide has finished:
run at nice 19 beside the clean clone of 30b7b1e, it did not finish within its 60 minutes
a sample, and it was not run again). It is monotonic in
every sample. Its smallest steps lie near code -30 and its largest near code 0, where the
compression of the law is least:

| Sample | Threshold at code 0 | Mean step | Smallest step | Largest step | Steps above 2 mV |
|---|---|---|---|---|---|
| 1 | 9.68 mV | 1.26 mV | 0.77 mV (-30 to -29) | 2.05 mV (3 to 4) | 1 |
| 2 | -7.04 mV | 1.40 mV | 0.95 mV (-30 to -29) | 2.30 mV (-4 to -3) | 1 |
| 3 | -5.21 mV | 1.34 mV | 0.86 mV (-28 to -27) | 2.08 mV (-2 to -1) | 2 |
| 4 | -8.95 mV | 1.39 mV | 0.73 mV (-31 to -30) | 2.39 mV (-8 to -7) | 2 |

![sweep under mismatch](doc/trim_sweep_tt.png)

On that core every step from -3 to +3 and at the carries stayed within 2 mV without
mismatch at the three corners; with units 0.18 um wide the steps next to code 0 pass it
(results). Under mismatch a unit's charge spreads by 7.2 % in these four sweeps
(`tools/unit_spread.py`), and one or two steps of each sample pass 2 mV, by up to 0.39 mV.
The yield draws 5.9 %, from the sweeps of commit ff1c3bf (section Yield).

## Model and screening

`model/slicer_model.sv` models the analog slicer in real numbers for the calibration
logic, which runs unchanged beside it. At each rising clock edge it decides on

    threshold = offset + shift_p(units_p + half_fraction_p x half_p)
                       - shift_n(units_n + half_fraction_n x half_n)
    shift(n) = unit x n / (1 + n / knee)

with a Gaussian noise sample of the input-referred noise on each decision, and drives q
after a clock-to-Q of delay_5mv + regeneration x ln(5 mV / |overdrive|). Each side has its
own unit, knee and half fraction.

The model bench (`benches/model.py`, rows model_agreement, screen_code_difference and
residual_difference) runs once for each corner and sample. In one ngspice run of the
whole slicer on the extracted core it runs the transistor search from power-on, then
takes the code from sources and bisects the thresholds at code 0 (over plus or minus
50 mV), at codes +3, -3, +31 and -31, with each half unit alone at code 0, and at the held
code; it measures clock-to-Q at 5 mV and 20 mV of overdrive and the integration window,
and applies the screening ramps at code 0. A second run takes the noise from .noise of
the first stage over that window. The hyperbola of each side goes through its codes 3
and 31, and each half fraction moves its side's hyperbola by the half step measured at
code 0. The model then runs the search in Verilator with the sample's noise seed. The
bench prints the model's held code less the transistors' (code_difference), the model's
residual at its code less the transistors' residual at theirs (residual_difference_mv),
and every parameter, labelled as measured on the extracted core. Its simulated time is
257.5 ns a run, 3.09 us over the twelve runs, 0.09 us over the plan's 3 us (note on the
model's residual).

Screening is what a production tester would run: a coarse ramp at code 0 from -48 mV to
+48 mV in steps of 4.8 mV, one decision a clock cycle, places the transition by the count
of its ones, so that a stray decision moves it by one coarse step at most; a fine ramp of
15 decisions in steps of 1.2 mV about that point then gives the offset. `tools/screen.py`
reads the fine ramp's decisions, takes the threshold as the step that disagrees with the
fewest decisions, and gives the code that the search must hold under the sample's trim
law. The held code less that code is screen_code_difference, a row of the project's own
at plus or minus one code.

In the clean clone's sign-off of commit b846a65 the model held the transistors' code in
nine of twelve samples and was one code off in the other three, and the screened code was
within one code of the held code in all twelve:

| Corner | Sample | Offset at code 0, bisection | Offset, screening | Held code | Model | Screened | Residual, transistors | Residual, model |
|---|---|---|---|---|---|---|---|---|
| tt | 1 | 16.99 mV | 16.2 mV | -9 | -8 | -8 | 0.02 mV | 1.39 mV |
| tt | 2 | -9.18 mV | -9.0 mV | 4 | 4 | 4 | -1.50 mV | -1.53 mV |
| tt | 3 | 11.52 mV | 11.4 mV | -5 | -5 | -5 | 1.35 mV | 1.04 mV |
| tt | 4 | -3.32 mV | -3.0 mV | 1 | 1 | 1 | -1.47 mV | -1.42 mV |
| ss_cold | 1 | 20.12 mV | 19.8 mV | -10 | -11 | -10 | 1.90 mV | 0.29 mV |
| ss_cold | 2 | -10.74 mV | -10.2 mV | 5 | 5 | 5 | -1.78 mV | -1.94 mV |
| ss_cold | 3 | 8.01 mV | 7.8 mV | -3 | -3 | -3 | 1.70 mV | 1.77 mV |
| ss_cold | 4 | -2.15 mV | -1.8 mV | 0 | 1 | 0 | -2.21 mV | -0.34 mV |
| ff_hot | 1 | 13.87 mV | 13.8 mV | -6 | -6 | -6 | 1.27 mV | 1.03 mV |
| ff_hot | 2 | -12.30 mV | -12.6 mV | 6 | 6 | 6 | -0.33 mV | -0.24 mV |
| ff_hot | 3 | 22.85 mV | 23.4 mV | -11 | -11 | -11 | 0.29 mV | 0.44 mV |
| ff_hot | 4 | -7.23 mV | -7.8 mV | 3 | 3 | 3 | -1.07 mV | -0.99 mV |

The fine ramp and the bisection agree within half the ramp's 1.2 mV step in eleven
samples and by 0.79 mV in tt sample 1. Where the model holds a code next to the
transistors' (tt sample 1 and ss_cold samples 1 and 4), its residual lies a local step
away, which misses the row residual_difference (note on the model's residual). In
ss_cold sample 4 the transistors held code 0 with -2.21 mV left, and the model code 1
with -0.34 mV.

The model's parameters (means of the four samples, from the same run):

| Corner | unit, p and n | knee, p and n | half fraction, p and n | noise | clock-to-Q at 5 mV | regeneration |
|---|---|---|---|---|---|---|
| tt | 1.96, 2.14 mV | 89, 74 units | 1.03, 1.05 | 0.43 mV | 289.1 ps | 21.4 ps |
| ss_cold | 1.91, 2.01 mV | 109, 97 units | 1.09, 1.06 | 0.35 mV | 448.8 ps | 57.5 ps |
| ff_hot | 2.22, 2.32 mV | 75, 72 units | 1.02, 1.04 | 0.50 mV | 229.8 ps | 12.2 ps |

## Yield

`make yield` takes the parameters of each corner from the model bench's runs of the last
sign-off (the mean of the four samples, `tools/model_parameters.py`) and runs the
calibration in the model over 10,000 mismatch draws with seed 1 (`tools/yield.py`). Each
draw takes an offset from a Gaussian whose sigma is the larger of the input pair's
threshold mismatch (3.56 mV from the kit's coefficient) and the spread of the four
samples, and a charge error for each bit of each array whose sigma per unit is the larger
of the unit's threshold mismatch over its gate overdrive (3.0 % to 4.1 %) and the spread
that the sweeps under mismatch measured (5.9 %, `model/unit_spread.csv`, from `make sweep`
on commit ff1c3bf, whose units were 0.15 um wide, so that spread is larger than a unit of
0.18 um would give). The residual is the model's threshold at the held code with cal low.
CI runs it after the sign-off.

| Corner | Draws | Yield within ±3 mV | Held codes | Code sigma | Flag rate | Residual | Residual sigma |
|---|---|---|---|---|---|---|---|
| tt | 10,000 | 100.00 % | -28 to 25 | 5.87 | 0 | -2.53 to 2.58 mV | 1.12 mV |
| ss_cold | 10,000 | 100.00 % | -30 to 27 | 6.45 | 0 | -2.41 to 2.28 mV | 1.14 mV |
| ff_hot | 10,000 | 99.97 % | -31 to 31 | 7.50 | 0.12 % | -3.65 to 8.42 mV | 1.20 mV |

These come from `make yield` in the clean clone's `.ci/run` of commit b846a65, with
offset sigmas of 11.37, 12.13 and 15.15 mV (the spread of the four samples, above the
pair's 3.56 mV at every corner). At ff_hot twelve draws lay beyond the trim range and set
the flag, and three of them, with an end code held, left -3.65, -3.33 and 8.42 mV. Within
the range every residual lies within one local step of zero, as the half unit of a whole
unit gives.

![residual](doc/yield_residual.png)

## Out of range

`make out-of-range` runs the search with the calibration common mode split by 70 mV, more
than the trim range, in each direction. The drawn core has one vcm for both inputs, so
this bench joins the core from the leaves' schematics with an input switch of its own on
each side. At tt it holds +31 with flag set for +70 mV and -31 with flag set for -70 mV
(`signoff sim signoff/slicer.toml out_of_range --corner tt`, commit 30b7b1e). In the model
the same case is part of the logic bench.

## Calibration logic

`tests/logic/slicer_cal_bench.sv` is a self-checking Verilator bench of `rtl/slicer_cal.sv`
around the model (row logic_bench). Each case prints its own line:

| Case | What is checked |
|---|---|
| search sweep | 924 offsets from -60 mV to +60 mV: trial codes, half units, held code, flag and the order of cal and done at every clk edge against the model's threshold equation |
| residual | the threshold at the held code within half of the larger step next to it |
| flag | set at -31 and +31 only, and beyond the range at both ends |
| boundaries | 0.05 mV either side of the boundaries between codes -1 and 0, 0 and +1, +30 and +31, and -31 and -30, and beyond -31 |
| majority | 14 decision patterns of the top bit: five of eight keep it, four of eight reject it |
| force | high from reset, raised in mid-search, raised after done and lowered, force_code -32 limited to -31 |
| cal and done | cal falls two clk periods before done rises, with the arrays unchanged between |
| reset | in mid-search and between cal and done, each followed by a new search |
| noise | 0.4 mV of noise near a code boundary, within one code of the noiseless result |

`tests/logic/slicer_cal_reset.sv` is the Icarus reset test (row logic_reset). Every
register starts unknown, and every output bit is checked for x or z during reset and
for 100 clock cycles after it. The planted logic fault (`tests/faults/logic_majority_four.patch`,
a majority of four decisions) fails the majority case of the logic bench.

While cal is high, the arrays take the trial code c with the half unit of the side that
it trims. A positive trial sets en_p to c - 1 and half_p, and any other trial sets en_n
to the magnitude of c and half_n, so the search keeps the largest code whose threshold at
c - 1/2 lies below zero. From the edge at which cal falls, the arrays take the held code
with both half units off. A half unit is compressed with the units of its own array, so
with a half unit of half a local step the threshold at the held code lies within half a
local step of zero at every code (residual case of the logic bench, on the model).

The logic advances on every second clk edge with a clock enable. It counts the votes of
a bit on every clk edge and prepares both outcomes of each bit ahead of the last
decision, so that the last decision reaches the array registers through two gate levels.
The lowest set bit of a trial is the one below the bit being decided, so c - 1 is formed
by inverting every bit below the decided one, without a carry.

## Flow

`tools/flow.py` runs the kit's stock OpenROAD flow (platform ihp-sg13g2) on
`slicer_cal` at 800 MHz with the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty
and a 5 % derate, and reads the violations and slacks from the flow's reports
(`flow/config.mk`, `flow/constraint.sdc`). Three groups of paths have timing exceptions,
each with its reason in the constraints: the force pins, which the tester holds for
many cycles, and the paths from the search state and the held code into the array, code
and flag registers, which take their result only at deciding edges ten clk edges apart.

In the clean clone's `.ci/run` of commit b846a65 the routed logic has no routing
violation, a worst setup slack of +0.0515 ns and a worst hold slack of +0.093 ns over the
slow and fast corners; the flow took 169 s of wall time beside the sign-off's other runs.

## Running

The main job runs the slice bench at tt: power-on, calibration, then PRBS7 at 1.6 Gb/s
and ±5 mV, printing the bit errors, the bits compared and the held code of each of three
mismatch samples.

    make slice

The tests build the calibration logic, the model and the core, and run the whole
sign-off, which includes the model bench, the logic bench, the reset test and the flow,
and beside it the core's configuration and the trim at the four cold crossings
(`signoff/trim_cold.toml`):

    make test

`.ci/run` runs the Icarus test of the logic, the tests of the tools and the layout rules
before it, and `make yield` after it.

Other targets run one part alone:

| Target | What it runs |
|---|---|
| `make BENCH CORNER=ss_cold` | one bench at one corner |
| `make logic-test`, `make logic-bench`, `make logic-reset`, `make flow` | the logic's own checks |
| `make tool-test` | the tests of the tools |
| `make gds` | the drawing of the core |
| `make layout-rules` | LU.b and the wide-metal spacing on the drawn core |
| `make layout-picture` | the picture above |
| `make crossings` | the trim, steps, delay, soa and slice benches at the crossings of the ranges, and the trim at tt and ss with 105 C |
| `make sweep` | the 63-code sweep under mismatch |
| `make out-of-range` | the search beyond the trim range |
| `make yield`, `make yield-plot` | the model over 10,000 draws a corner, and the plot of the residual |

## Tools

The project needs the `signoff` command, ngspice 45 with the XSPICE d_cosim model,
Verilator 5 (through `ngspice vlnggen`, and alone for the model), Icarus Verilog,
OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3.11 with the `klayout`
module, matplotlib for the plots (Debian's python3-matplotlib), and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff run signoff/slicer_core.toml` (DRC, LVS, extraction
and clock-to-Q of the drawn core), `signoff run signoff/slicer.toml` (every row of the
specification) and `signoff run signoff/trim_cold.toml` (the trim range and mean step at
tt and ff with 1.08 V and 1.32 V at -40 C, rows of the project's own) each end with one
verdict line, and only SIGNOFF PASS is signed off.

## Speed

Simulated time of one `.ci/run`, by bench, over every row, sample, corner and fault:

| Bench | Runs | Simulated time a run | Total |
|---|---|---|---|
| slice | 9 (3 samples at 3 corners) | 244 ns | 2.20 us |
| residual | 36 (12 samples at 3 corners) | 86 ns search and 7 bisection steps of 2.25 ns | 3.66 us |
| drift | 10 (at tt) | 86 ns search and 19 bisection steps | 1.29 us |
| model | 12 (4 samples at 3 corners) | 86 ns search, 50 bisection steps, 12 ns of clock-to-Q and 47 ns of ramps | 3.09 us |
| trim | 3, 4 at the cold crossings, and 6 more for the two circuit faults | 26 bisection steps | 0.77 us |
| steps | 3 | 190 bisection steps | 1.28 us |
| delay | 3 in each configuration | 24 bisection steps and 3 transients of 6 ns | 0.43 us |
| kickback | 3 | 104 ns | 0.31 us |
| power | 1 | 3 transients of 42 ns | 0.13 us |
| noise | 3 | 4 ns | 0.01 us |
| soa | 3 | 86 ns search and 7 forced codes of 3.75 ns | 0.34 us |
| all | | | 13.51 us |

The clean clone's `.ci/run` of commit b846a65 on the machine's 8 cores took 5981 s of
wall time and 39,647 s of CPU with nothing else running, on a machine on which the trim
bench alone at tt took 185 s of one core. The clone of 30b7b1e took 3962 s and 25,852 s on
a machine that ran each ngspice job about twice as long as the one on which the clean
clone of 23671a8 took 2289 s and 14,781 s. The clean clone of commit 031b064 pinned to two cores
(`taskset -c 0,1 .ci/run`) took 8249 s, 137.5 minutes, and 15,983 s of CPU. CI misses its
120 minutes on two cores and its 35 minutes on eight, which stand in `signoff/pending` as
ci_two_cores (note on clean-clone CI runs); no clone since 031b064 was pinned to two
cores.
