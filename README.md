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
| trim_array | `spice/trim_array.spice` | bits of 1, 2, 4, 8 and 16 units on di, each unit one PMOS finger in a tile of its own whose NAND of the bit's enable and ckd drives that unit alone, a half tile enabled while cal is high on the side being trimmed, and a pedestal of two fingers always enabled through an inverter of ckd; written by `tools/trim_array.py` |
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
| clk | in | 800 MHz, full swing |
| rst_n | in | starts a search when released |
| force, force_code[5:0] | in | tester override of the code, acting once done is high |
| q | out | sliced data |
| code[5:0], flag, done | out | held code (two's complement), out-of-range flag, search finished |

## Layout

`layout/slicer_core.py` draws the six blocks from the kit's PCells as subcells of
`slicer_core` and joins them with straight wires (`make gds` writes
`build/gds/slicer_core.gds`). The core is 90.8 um by 57.3 um.

![slicer_core](doc/slicer_core_layout.png)

| Block | Floorplan and matching |
|---|---|
| first_stage | input pair as one common-centroid row of 16 fingers of 0.75 um by 0.4 um with a dummy finger at each end, di buses crossing once at the centre, tail below, precharge pair mirrored at the top |
| trim_array | one tile cell (a unit finger, its NAND and its gate net) placed 31 times for the units and once each for the half and pedestal tiles, in two rows facing each other across a narrow di strap, bits split about the centre and between the rows; ckd fed to the middle of each row; one cell, placed unmirrored on the di_p side and mirrored on the di_n side, each abutting the first stage |
| second_stage | symmetric about the centre line, pairs on shared diffusion |
| sr_latch, clock_buffer | one row each above the second stage; ck, ckb and ckd each routed with a mirror image about the centre line, so that they couple alike to di_p and di_n |
| cm_tie | series and shunt gates of four fingers side by side, an nmos row under a pmos row, in two mirrored halves about the cal inverter; the rppd and rsil resistors with a dummy at each end |

Every N+ area outside a well lies within 6.1 um of a substrate tie, against 20 um, and
every wide line keeps the kit's wide-metal spacing (`make layout-rules`, which CI runs).

## Results

Corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C) and ff_hot (1.32 V, 105 C), and a
cell with three values gives them in that order. The columns come from these runs:

| Column | Runs |
|---|---|
| Schematic, estimated loads | the schematics with the drawn loads estimated as wire capacitors (commit fa65e80, `signoff run signoff/slicer.toml --only spec`, and the trim bench of commit 7ecf4fd at tt, ss_cold and ff_hot on the same circuit) |
| Extracted core | the clean clone's `.ci/run` of commit b39e78a, whose `signoff run` simulated the flat Magic extraction of `slicer_core`, the core with the pedestal unit, in every row |
| Model and logic | the model bench and `make yield` of the same run of b39e78a, and for the logic rows, which simulate no circuit, the clean clone's `.ci/run` of commit bec7e4b |

After the schematic column was made, the trim drivers, the ckd inverter and the transfer
pair were resized for the drawn loads and the pedestal unit was added (note on the trim
of the first drawn core), so the first two columns are two designs as well as two views.
Margins are those of the extracted column where it has a figure.

The noise row and the model's noise take their density from .noise of the first stage
and its input switches on their schematics, over the integration window of the extracted
core. The sign-off's own table labels the rows of `signoff/slicer.toml` "on the
schematic" although their runs simulate `slicer_core, extracted by Magic`, because every
bench of the core also holds the kit's sg13g2_buf_1 as the load of q. This fault of the
tool is listed in `signoff/pending`. The C_di row, printed by the trim bench, tells the
two netlists apart.

| Row | Limit | Schematic, estimated loads | Extracted core | Model and logic | Margin |
|---|---|---|---|---|---|
| Bit errors after calibration, tt, 3 samples | 0 | 0 | 0 | | met |
| Bit errors after calibration, every corner, 3 samples | 0 | 0 | 0 | | met |
| Bits compared | at least 127 | 127 | 127 | | met |
| Residual offset, 12 samples a corner | ±3 mV | -1.19 to 1.56 mV tt, -1.94 to 1.56 mV ss_cold, -1.06 to 1.44 mV ff_hot | -2.06 to 0.69 mV tt, -2.19 to 1.69 mV ss_cold, -2.31 to 1.44 mV ff_hot | | 0.69 mV |
| Trim range, 0 to +31 | at least 40 mV | 50.0, 49.2, 48.9 mV | 53.1, 52.5, 55.8 mV | | 12.5 mV |
| Trim range, 0 to -31 | at least 40 mV | 50.0, 49.5, 48.9 mV | 53.6, 52.8, 56.3 mV | | 12.8 mV |
| Mean trim step | at most 2 mV | 1.61, 1.59, 1.58 mV | 1.72, 1.70, 1.81 mV | | 0.19 mV |
| Clock-to-Q, slicer configuration | at most 500 ps | 282.2, 422.1, 219.8 ps | 269.1, 396.4, 207.8 ps | | 104 ps |
| Clock-to-Q, slicer_core configuration | at most 500 ps | | 268.5, 395.7, 207.4 ps | | 104 ps |
| Delay penalty at code ±31 | at most 30 ps | 14.6, 8.9, 12.9 ps | 16.3, 10.1, 12.3 ps | | 13.7 ps |
| Power at tt | at most 500 uW | 471.9 uW | 422.3 uW | | 78 uW |
| Offset shift at -40 C and 105 C, 10 samples at tt | ±5 mV | -0.66 to 2.91 mV | -2.13 to 1.63 mV | | 2.9 mV |
| Model held code less transistor held code, 4 samples a corner | ±1 code | | | 0 tt, 0 to 1 ss_cold, 0 to 1 ff_hot (model against extracted core) | met |
| Held code less screened code (own row), 4 samples a corner | ±1 code | | 0 tt, -1 to 0 ss_cold, -1 to 0 ff_hot | | met |
| Logic bench failures | 0 | | | 0 (model and RTL) | met |
| Outputs unknown after reset, Icarus | 0 | | | 0 (RTL) | met |
| Flow: routing violations, setup and hold slack, slow and fast, 5 % derate | 0, at least 0 ns | | | 0, +0.102 ns, +0.086 ns (routed logic) | 0.086 ns |
| Half-unit step over bit 0 step (own row) | 0.4 to 0.6 | 0.53, 0.56, 0.55 | **0.63, 0.66, 0.65** | | not met |
| Largest step near code 0 and at the carries (own, stretch) | at most 2 mV | 3.09, 3.95, 2.54 mV | **3.01, 2.70, 3.09 mV** | | not met |
| Kickback at xp, xn during the search (stretch) | at most 3 mV | 51.2, 44.6, 53.3 mV | **32.0, 21.7, 33.7 mV** | | not met |
| Input-referred noise (stretch) | at most 1 mV rms | 0.41, 0.33, 0.47 mV | 0.40, 0.31, 0.45 mV | | 0.55 mV |
| C_di, di_p and di_n at code 0 (printed by the trim bench) | within 3 fF of the schematic | 26.5 fF | 31.3 to 31.9 fF | | 5.4 fF over |
| Yield within ±3 mV, model, 10,000 draws a corner | | | | 100.00 %, 100.00 %, 100.00 % | |

The core passes DRC and LVS (136 devices after netgen merges parallel fingers, 20 ports)
in `signoff/slicer_core.toml`, which signs off (SIGNOFF PASS). Its planted layout fault
(the first unit of the upper row, now the pedestal unit, with its drain off di) fails
LVS. The planted faults of `signoff/slicer.toml` are all caught: eight units of bit 4
left out of their slots (trim_range_pos 14.5 mV to 27.1 mV), the ckd inverter drawn at
the size of ckb (trim_lsb 2.70 mV to 2.91 mV), and a majority of four decisions in the
logic (one logic bench failure). The misses that remain, the half ratio and the stretch
rows, are listed in `signoff/pending` with their figures.

The figures of the core before the pedestal unit are kept in the note on the core before
the pedestal unit, and the comparison of the bisection benches with the ramp benches
that they replaced in the note on the benches that changed.

### Crossings

Run once on the extracted core with `make crossings` (configuration
`signoff/crossings.toml`), outside CI, on a clean clone of commit e332e5f, the core with
the pedestal unit:

| Corner | Range +31 / -31 | Mean step | Largest step | Half ratio | Clock-to-Q | Penalty |
|---|---|---|---|---|---|---|
| sf, 1.2 V, 27 C | 57.2 / 58.0 mV | 1.86 mV | 2.62 mV | 0.63 | 261.7 ps | 15.4 ps |
| fs, 1.2 V, 27 C | 50.1 / 50.6 mV | 1.62 mV | 2.85 mV | 0.61 | 274.8 ps | 15.8 ps |
| ff, 1.08 V, 105 C | 58.0 / 58.3 mV | 1.88 mV | 3.40 mV | 0.62 | 266.0 ps | 15.9 ps |
| ss, 1.32 V, -40 C | 47.3 / 48.4 mV | 1.54 mV | 2.38 mV | 0.67 | 261.3 ps | 15.1 ps |
| ss with bcs passives, 1.08 V, -40 C | 52.5 / 52.8 mV | 1.70 mV | 2.77 mV | 0.63 | 396.3 ps | 9.4 ps |
| ff with wcs passives, 1.32 V, 105 C | 56.1 / 56.9 mV | 1.82 mV | 3.24 mV | 0.63 | 208.8 ps | 12.4 ps |

Every crossing meets the range, mean step and delay rows. The mean step is closest to its
2 mV limit at ff with 1.08 V and 105 C (1.88 mV). The half ratio misses its own row and
the largest step its stretch row at every crossing, as at the three corners.

The slice bench at ss with 1.32 V and -40 C gave no bit error in its three samples (held
codes -1, 4 and -2), and at ff with 1.08 V and 105 C none either (held codes 0, 5 and
-3; `signoff sim signoff/crossings.toml slice --corner ss_high_cold,ff_low_hot
--samples 3` in the same run).

### Trim sweep

The 63-code sweep without mismatch at tt and ff_hot, on the schematic of the trim
array before the drawn loads and the pedestal unit were put in (`signoff sim signoff/slicer.toml sweep
--corner tt,ff_hot`), is monotonic, with steps of 0.80 mV to 2.86 mV at tt and 0.77 mV
to 2.48 mV at ff_hot against a mean of 1.59 mV and 1.56 mV:

![sweep](doc/trim_sweep_schematic.png)

The sweep under mismatch on the extracted core with the pedestal unit (`make sweep`, four
samples at tt, on a clean clone of commit e332e5f) is not monotonic. In every sample the
threshold steps back at both carries, from -24 to -23 and from 23 to 24, by 0.05 mV to
0.80 mV, against a bisection resolution of 0.03 mV, because with bit 4 on
the seven units of bits 0 to 2 inject more than the eight units of bit 3.

| Sample | Threshold at code 0 | Mean step | Smallest step | Largest step |
|---|---|---|---|---|
| 1 | 2.18 mV | 1.70 mV | -0.64 mV (23 to 24) | 4.20 mV (-4 to -3) |
| 2 | -12.54 mV | 1.73 mV | -0.17 mV (-24 to -23) | 4.23 mV (1 to 2) |
| 3 | 7.40 mV | 1.84 mV | -0.80 mV (-24 to -23) | 5.17 mV (1 to 2) |
| 4 | -5.93 mV | 1.70 mV | -0.52 mV (-24 to -23) | 4.27 mV (-2 to -1) |

![sweep under mismatch](doc/trim_sweep_tt.png)

Under mismatch the largest steps, 4.2 mV to 5.2 mV, still lie within four codes of
code 0 (not traced further), while the steps next to code 0 without mismatch are 2.5 mV
to 2.9 mV (steps bench). The trim compresses towards both ends. The step back at 23 to 24
is listed in `signoff/pending` as trim_monotonic.

## Model and screening

`model/slicer_model.sv` models the analog slicer in real numbers for the calibration
logic, which runs unchanged beside it. At each rising clock edge it decides on

    threshold = offset + shift_p(units_p) - shift_n(units_n) - half x half_mv
    shift(n) = unit x n / (1 + n / knee)

with a Gaussian noise sample of the input-referred noise on each decision, and drives q
after a clock-to-Q of delay_5mv + regeneration x ln(5 mV / |overdrive|).

The model bench (`benches/model.py`, row model_agreement) runs once for each corner and
sample. In one ngspice run of the whole slicer on the extracted core it runs the
transistor search from power-on, then takes the code from sources and bisects the
thresholds at codes 0, +3, -3, +31 and -31 and with the half unit alone, measures
clock-to-Q at 5 mV and 20 mV of overdrive and the integration window, and applies a
differential ramp at code 0 from -24 mV to +24 mV, one decision a clock cycle at 1.2 mV a
step. A second run takes the noise from .noise of the first stage over that window. The
hyperbola goes through codes 3 and 31 of each side, and the model then runs the search in
Verilator with the sample's noise seed. The bench prints the model's held code less the
transistors' (code_difference) beside every parameter, labelled as measured on the
extracted core. Its simulated time is 231 ns a run, 2.8 us over the twelve runs.

`tools/screen.py` is the tester's measurement. From the ramp's decisions it takes the
threshold as the step that disagrees with the fewest decisions, so that a stray decision
does not move it, and gives the code that the search must hold under the sample's trim
law. The held code less that code is screen_code_difference, a row of the project's own
at plus or minus one code.

In the clean clone's sign-off of commit b39e78a, the core with the pedestal unit, the
model held the transistors' code in nine of twelve samples and was one code off in the
other three, and the screened code was within one code in all twelve:

| Corner | Sample | Offset at code 0, bisection | Offset, screening ramp | Held code | Model | Screened |
|---|---|---|---|---|---|---|
| tt | 1 | 2.15 mV | 1.8 mV | -1 | -1 | -1 |
| tt | 2 | -12.70 mV | -12.6 mV | 4 | 4 | 4 |
| tt | 3 | 7.23 mV | 7.8 mV | -2 | -2 | -2 |
| tt | 4 | -6.05 mV | -6.6 mV | 2 | 2 | 2 |
| ss_cold | 1 | 2.93 mV | 3.0 mV | -1 | -1 | -1 |
| ss_cold | 2 | -12.30 mV | -12.6 mV | 4 | 4 | 4 |
| ss_cold | 3 | 6.05 mV | 5.4 mV | -2 | -1 | -1 |
| ss_cold | 4 | -4.49 mV | -4.2 mV | 1 | 2 | 1 |
| ff_hot | 1 | 0.59 mV | 0.6 mV | 0 | 0 | 0 |
| ff_hot | 2 | -15.82 mV | -16.2 mV | 5 | 6 | 6 |
| ff_hot | 3 | 12.70 mV | 12.6 mV | -4 | -4 | -4 |
| ff_hot | 4 | -9.57 mV | -10.2 mV | 3 | 3 | 3 |

The ramp and the bisection agree within the ramp's 1.2 mV step in every sample. The
screened code stays within one code of the held code.

The model's parameters (means of the four samples, from the clean-clone run of commit b39e78a):

| Corner | unit, p and n | knee, p and n | half unit | noise | clock-to-Q at 5 mV | regeneration |
|---|---|---|---|---|---|---|
| tt | 3.48, 3.33 mV | 32.1, 34.7 units | 1.64 mV | 0.40 mV | 250.8 ps | 22.6 ps |
| ss_cold | 3.65, 3.59 mV | 29.1, 30.1 units | 1.91 mV | 0.32 mV | 384.5 ps | 53.1 ps |
| ff_hot | 3.43, 3.44 mV | 35.2, 35.0 units | 1.95 mV | 0.46 mV | 194.6 ps | 12.2 ps |

## Yield

`make yield` takes the parameters of each corner from the model bench's runs of the last
sign-off (the mean of the four samples, `tools/model_parameters.py`) and runs the
calibration in the model over 10,000 mismatch draws with seed 1 (`tools/yield.py`). Each
draw takes an offset from a Gaussian whose sigma is the larger of the input pair's
threshold mismatch (3.56 mV from the kit's coefficient) and the spread of the four
samples, and a charge error for each bit of each array from the unit's threshold mismatch
over its gate overdrive (2.2 mV um over the unit's 0.042 um2, 2.3 % to 3.2 % a unit). The
residual is the model's threshold at the held code with cal low. CI runs it after the
sign-off.

| Corner | Draws | Yield within ±3 mV | Held codes | Code sigma | Flag rate | Residual | Residual sigma |
|---|---|---|---|---|---|---|---|
| tt | 10,000 | 100.00 % | -12 to 11 | 2.67 | 0 | -2.22 to 1.96 mV | 0.92 mV |
| ss_cold | 10,000 | 100.00 % | -10 to 10 | 2.32 | 0 | -2.12 to 2.18 mV | 0.98 mV |
| ff_hot | 10,000 | 100.00 % | -19 to 17 | 3.90 | 0 | -1.89 to 2.33 mV | 0.90 mV |

These come from `make yield` in the clean clone's `.ci/run` of commit b39e78a, with
offset sigmas of 7.98, 7.36 and 11.22 mV (the spread of the four samples, above the
pair's 3.56 mV at every corner) and unit sigmas of 2.7 %, 3.2 % and 2.3 %.

![residual](doc/yield_residual.png)

## Out of range

`make out-of-range` runs the search with the calibration common mode split by 70 mV, more
than the trim range, in each direction. The drawn core has one vcm for both inputs, so
this bench joins the core from the leaves' schematics with an input switch of its own on
each side. At tt it holds +31 with flag set for +70 mV and -31 with flag set for -70 mV
(`signoff sim signoff/slicer.toml out_of_range --corner tt`, commit 0f8d811). In the model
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

In the clean clones' `.ci/run` of commits bec7e4b and 6be6385 the routed logic has no
routing violation, a worst setup slack of +0.102 ns (slow corner, at the flag register)
and a worst hold slack of +0.086 ns (slow corner), with 52 registers.

## Running

The main job runs the slice bench at tt: power-on, calibration, then PRBS7 at 1.6 Gb/s
and ±5 mV, printing the bit errors, the bits compared and the held code of each of three
mismatch samples.

    make slice

The tests build the calibration logic, the model and the core, and run the whole
sign-off, which includes the model bench, the logic bench, the reset test and the flow:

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
| `make crossings` | the trim, steps, delay and slice benches at the crossings of the ranges |
| `make sweep` | the 63-code sweep under mismatch |
| `make out-of-range` | the search beyond the trim range |
| `make yield`, `make yield-plot` | the model over 10,000 draws a corner, and the plot of the residual |

## Tools

The project needs the `signoff` command, ngspice 45 with the XSPICE d_cosim model,
Verilator 5 (through `ngspice vlnggen`, and alone for the model), Icarus Verilog,
OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3.11 with the `klayout`
module, matplotlib for the plots (Debian's python3-matplotlib), and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff run signoff/slicer_core.toml` (DRC, LVS, extraction
and clock-to-Q of the drawn core) and `signoff run signoff/slicer.toml` (every row of the
specification) each end with one verdict line, and only SIGNOFF PASS is signed off.

## Speed

Simulated time of one `.ci/run`, by bench, over every row, sample, corner and fault:

| Bench | Runs | Simulated time a run | Total |
|---|---|---|---|
| slice | 9 (3 samples at 3 corners) | 244 ns | 2.20 us |
| residual | 36 (12 samples at 3 corners) | 86 ns search and 7 bisections of 2.25 ns | 3.66 us |
| drift | 10 (at tt) | 86 ns search and 19 bisections | 1.29 us |
| model | 12 (4 samples at 3 corners) | 86 ns search, 36 bisections, 12 ns of clock-to-Q and a 52 ns ramp | 2.78 us |
| trim | 3, and 6 more for the two circuit faults | 26 bisections of 2.25 ns | 0.53 us |
| steps | 3 | 87 bisections | 0.59 us |
| delay | 3 in each configuration | 24 bisections and 3 transients of 6 ns | 0.43 us |
| kickback | 3 | 104 ns | 0.31 us |
| power | 1 | 3 transients of 42 ns | 0.13 us |
| noise | 3 | 4 ns | 0.01 us |
| all | | | 11.93 us |

The latest clean clone's `.ci/run`, of commit 8ba4c60 on the machine's 8 cores, took
1746 s of wall time and 11,981 s of CPU (note on clean-clone CI runs).
