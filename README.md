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
            cal                en_p[4:0]          en_n[4:0], cal
             |                     |                   |
inp ------ cm_tie --- xp --+   trim_array (p)      trim_array (n)
inn ------   |    --- xn --+       | di_p  ^ ckd       | di_n  ^ ckd
            vcm            |       v       |           v       |
                           +--> first_stage -----> second_stage ---> sr_latch --> q
clk --> clock_buffer --- ck -------^                   ^ ckb
                     |-- ckb --------------------------+
                     \-- ckd --> trim drivers
q --> slicer_cal --> en_p, en_n, cal, code[5:0], flag, done
```

| Block | File | Function |
|---|---|---|
| first_stage | `spice/first_stage.spice` | NMOS input pair into di_p and di_n, clocked tail, PMOS precharge |
| trim_array | `spice/trim_array.spice` | PMOS bits of 1, 2, 4, 8 and 16 units on di, each gated by a NAND of its enable and ckd, and a half-unit bit; written by `tools/trim_array.py` |
| second_stage | `spice/second_stage.spice` | transfer pair on di, cross-coupled inverters on a clocked PMOS tail |
| sr_latch | `spice/sr_latch.spice` | q pulled up through its own input inverter and down directly by the opposite output of the second stage, with weak keepers that hold q through reset |
| clock_buffer | `spice/clock_buffer.spice` | ck in phase, ckb inverted with aligned edges, ckd for the trim drivers |
| cm_tie | `spice/cm_tie.spice` | series gates from the pins in data mode, shunt gates to vcm during calibration, one impedance in both modes |
| slicer_core | `spice/slicer_core.spice`, `layout/slicer_core.py` | the six blocks above joined, the drawn cell |
| slicer | `spice/slicer.spice` | the core and the calibration logic joined |
| slicer_cal | `rtl/slicer_cal.sv` | the search, the held code, flag, done and the tester override |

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
`build/gds/slicer_core.gds`). The core is 60.9 um by 58.2 um.

![slicer_core](doc/slicer_core_layout.png)

| Block | Floorplan and matching |
|---|---|
| first_stage | input pair as one common-centroid row of 16 fingers of 1.5 um with a dummy finger at each end, di buses crossing once at the centre, tail below, precharge pair mirrored at the top |
| trim_array | two rows of units facing each other across a narrow di strap, bits 1 to 4 split about the centre, bit 0 and the half unit at the ends; one cell, placed unmirrored on the di_p side and mirrored on the di_n side, each abutting the first stage |
| second_stage | symmetric about the centre line, pairs on shared diffusion |
| sr_latch, clock_buffer | compact rows above the second stage, ck and ckb routed alike |
| cm_tie | series and shunt gates in two mirrored columns, the rppd and rsil resistors with a dummy at each end |

Every N+ area outside a well lies within 6.1 um of a substrate tie, against 20 um, and
every wide line keeps the kit's wide-metal spacing (`make layout-rules`, which CI runs).

## Results

The schematic column comes from the schematics with the drawn loads estimated as wire
capacitors (commit fa65e80, `signoff run signoff/slicer.toml --only spec`, and the trim
bench of the present commit at tt, ss_cold and ff_hot on the same circuit). The
extracted column comes from the clean clone's `.ci/run` of commit 7ecf4fd, whose
`signoff run` simulated the flat Magic extraction of `slicer_core` for every row. The
sign-off's table labels the rows of `signoff/slicer.toml` "on the schematic" although
its runs include `slicer_core, extracted by Magic` (the capacitance that the trim bench
measures on di tells the two apart). After the schematic column was made, the trim
drivers, the ckd inverter and the transfer pair were resized for the drawn loads (note
on the trim of the first drawn core), so the two columns are two designs as well as two
views. Corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C) and ff_hot (1.32 V, 105 C),
and margins are those of the extracted column.

| Row | Limit | Schematic, estimated loads | Extracted core | Margin |
|---|---|---|---|---|
| Bit errors after calibration, tt, 3 samples | 0 | 0 | 0 | met |
| Bit errors after calibration, every corner, 3 samples | 0 | 0 | **32 at ss_cold sample 2**, 0 elsewhere | not met |
| Bits compared | at least 127 | 127 | 127 | met |
| Residual offset, 12 samples a corner | ±3 mV | -1.19 to 1.56 mV tt, -1.94 to 1.56 mV ss_cold, -1.06 to 1.44 mV ff_hot | -2.06 to 1.56 mV tt, **0.06 to 3.69 mV ss_cold**, -0.94 to 1.56 mV ff_hot | 0.94 mV at tt and ff_hot, -0.69 mV at ss_cold |
| Trim range, 0 to +31 | at least 40 mV | 50.0, 49.2, 48.9 mV | 48.4, 49.5, 51.7 mV | 8.4 mV |
| Trim range, 0 to -31 | at least 40 mV | 50.0, 49.5, 48.9 mV | 48.7, 49.5, 51.9 mV | 8.7 mV |
| Mean trim step | at most 2 mV | 1.61, 1.59, 1.58 mV | 1.57, 1.60, 1.67 mV | 0.33 mV |
| Clock-to-Q, slicer configuration | at most 500 ps | 282.2, 422.1, 219.8 ps | 264.2, 417.8, 205.2 ps | 82 ps |
| Clock-to-Q, slicer_core configuration | at most 500 ps | | 263.7, 417.0, 204.8 ps | 83 ps |
| Delay penalty at code ±31 | at most 30 ps | 14.6, 8.9, 12.9 ps | 12.3, -9.9, 10.9 ps | 17.7 ps |
| Power at tt | at most 500 uW | 471.9 uW | 400.8 uW | 99 uW |
| Offset shift at -40 C and 105 C, 10 samples at tt | ±5 mV | -0.66 to 2.91 mV | -2.63 to 1.13 mV | 2.4 mV |
| Half-unit step over bit 0 step (own row) | 0.4 to 0.6 | 0.53, 0.56, 0.55 | **0.67, 0.69, 0.64** | not met |
| Largest step near code 0 and at the carries (own, stretch) | at most 2 mV | 3.09, 3.95, 2.54 mV | **2.46, 4.73, 2.77 mV** | not met |
| Kickback at xp, xn during the search (stretch) | at most 3 mV | 51.2, 44.6, 53.3 mV | **41.4, 32.2, 41.5 mV** | not met |
| Input-referred noise (stretch) | at most 1 mV rms | 0.41, 0.33, 0.47 mV | 0.40, 0.32, 0.46 mV | 0.54 mV |
| C_di, di_p and di_n at code 0 (printed by the trim bench) | within 3 fF of the schematic | 26.5 fF | 30.9 to 31.5 fF | 4.5 fF over |
| Model against transistors | ±1 code | not built yet | | |

Three values are tt, ss_cold and ff_hot. The core passes DRC and LVS (162 devices, 20
ports) in `signoff/slicer_core.toml`, which signs off (SIGNOFF PASS). Its planted layout
fault (one unit's drain off di) fails LVS, and the circuit fault of `signoff/slicer.toml`
(eight units of bit 4 with their gates on vdd, in the layout script and the schematic)
fails trim_range_pos. The misses at ss_cold come from the step next to code 0, 4.7 mV
there against 1.6 mV mean, with a half ratio of 0.69, so the search can end up to 0.69 of
a step high (notes on trim compression and on the trim of the first drawn core). They
are listed in `signoff/pending` with every part not built yet.

### Benches that changed

Residual and drift now run one search from power-on, then hold the code from sources
through a selector in the testbench and bisect the offset, drift at 27 C, -40 C and 105 C
in the same run. On the same samples at tt (schematic, before the loads were raised) the
old ramp benches and the new ones agree within one step of their resolution:

| Bench | Sample 1 | Sample 2 | Sample 3 | Resolution |
|---|---|---|---|---|
| Residual, ramp | -0.293 mV | -0.918 mV | -0.793 mV | 0.125 mV |
| Residual, bisection | -0.188 mV | -0.813 mV | -0.813 mV | 0.125 mV |
| Drift shift, ramp | 3.00 mV | -0.25 mV | | 0.25 mV |
| Drift shift, bisection | 2.91 mV | -0.09 mV | | 0.19 mV |

Runs: `signoff sim signoff/slicer.toml residual --corner tt --samples 3` (and drift with
2 samples), against the decks of commit 5591426 in a copy of the configuration.

### Crossings

Run once on the extracted core with `make crossings` (configuration
`signoff/crossings.toml`), outside CI:

| Corner | Range +31 / -31 | Mean step | Largest step | Half ratio | Clock-to-Q | Penalty |
|---|---|---|---|---|---|---|
| sf, 1.2 V, 27 C | 51.9 / 52.2 mV | 1.68 mV | 2.30 mV | 0.66 | 257.5 ps | 12.2 ps |
| fs, 1.2 V, 27 C | 45.9 / 46.2 mV | 1.49 mV | 2.70 mV | 0.66 | 270.4 ps | 11.5 ps |
| ff, 1.08 V, 105 C | 53.0 / 53.0 mV | 1.71 mV | 2.93 mV | 0.65 | 260.2 ps | 11.9 ps |
| ss, 1.32 V, -40 C | 42.9 / 43.7 mV | 1.40 mV | 2.07 mV | 0.65 | 257.6 ps | 12.3 ps |
| ss with bcs passives, 1.08 V, -40 C | 49.2 / 49.2 mV | 1.59 mV | 4.65 mV | 0.70 | 414.9 ps | -10.2 ps |
| ff with wcs passives, 1.32 V, 105 C | 51.9 / 52.5 mV | 1.68 mV | 2.85 mV | 0.62 | 206.0 ps | 10.9 ps |

Every crossing meets the range, step and delay rows. The half ratio misses its own row at
every crossing, as at the three corners. These runs were made on commit c378613, whose
core differs from the present one in nothing drawn or simulated.

The slice bench at ss with 1.32 V and -40 C gave no bit error in its three samples (held
codes -3, 2 and 2), and at ff with 1.08 V and 105 C none in sample 1 (held code -2).
Samples 2 and 3 of the latter were stopped unfinished, so that the sign-off could have
the machine (`signoff sim signoff/crossings.toml slice --corner ss_high_cold,ff_low_hot
--samples 3`).

### Trim sweep

The 63-code sweep without mismatch at tt and ff_hot, on the schematic of the present
trim array before the drawn loads were put in (`signoff sim signoff/slicer.toml sweep
--corner tt,ff_hot`), is monotonic, with steps of 0.80 mV to 2.86 mV at tt and 0.77 mV
to 2.48 mV at ff_hot against a mean of 1.59 mV and 1.56 mV:

![sweep](doc/trim_sweep_schematic.png)

The sweep under mismatch on the extracted core (`make sweep`, four samples at tt) was
started for this landing and stopped unfinished, so that the sign-off could have the
machine. It is not recorded (pending as code_sweep). The carries of the extracted core
without mismatch are positive at every corner and crossing: 0.78 mV to 1.59 mV from 7 to 8 and 0.66 mV to 1.97 mV from 15 to 16 at the crossings, and 0.82 mV to 1.45 mV
and 0.74 mV to 1.84 mV at the three corners.

## Running

The main job runs the slice bench at tt: power-on, calibration, then PRBS7 at 1.6 Gb/s
and ±5 mV, printing the bit errors, the bits compared and the held code of each of three
mismatch samples.

    make slice

The tests build the calibration logic, run its Icarus test, and run the whole sign-off:

    make test

`make BENCH CORNER=ss_cold` runs one bench at one corner, and `make logic-test` runs the
logic test alone. `make gds` draws the core, `make layout-rules` measures LU.b and the
wide-metal spacing on it, `make layout-picture` writes the picture above, `make
crossings` runs the trim, delay and slice benches at the crossings of the ranges, and
`make sweep` runs the 63-code sweep under mismatch.

## Tools

The project needs the `signoff` command, ngspice 45 with the XSPICE d_cosim model,
Verilator (through `ngspice vlnggen`), Icarus Verilog, Python 3 with the `klayout`
module, and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff run signoff/slicer_core.toml` (DRC, LVS, extraction
and clock-to-Q of the drawn core) and `signoff run signoff/slicer.toml` (every row of the
specification) each end with one verdict line, and only SIGNOFF PASS is signed off.

## Speed

Simulated time of one `.ci/run`, by bench, over every row, sample, corner and fault:

| Bench | Runs | Simulated time a run | Total |
|---|---|---|---|
| slice | 9 (3 samples at 3 corners) | 244 ns | 2.20 us |
| residual | 36 (12 samples at 3 corners) | 86 ns search and 7 bisections of 2.25 ns | 3.66 us |
| drift | 10 (at tt) | 86 ns search and 19 bisections | 1.29 us |
| trim | 3, and 3 more for the circuit fault | 107 bisections of 2.25 ns | 1.44 us |
| delay | 3 in each configuration | 24 bisections and 3 transients of 6 ns | 0.43 us |
| kickback | 3 | 104 ns | 0.31 us |
| power | 1 | 3 transients of 42 ns | 0.13 us |
| noise | 3 | 4 ns | 0.01 us |
| all | | | 9.47 us |

The extracted slice bench took 824 s of user time for its three runs at tt (`time
signoff sim signoff/slicer.toml slice --corner tt`, with the machine's 8 cores shared
with other runs), 1.13 s of one core per simulated ns, against about 0.48 s on the
schematic of the first landing. At that rate the whole run needs about 10,700 s of one
core, which is about 90 minutes on 2 cores.

`.ci/run` prints the wall time and the CPU time (user and system of every process it
waited for) on its last two lines, also when a step fails. The recorded run of 7ecf4fd
predates that: it stopped at the failing sign-off before printing them, so its whole CPU
time was not measured (pending as ci_times). On the clean clone of commit 7ecf4fd, with an empty
HOME and the machine's 8 cores shared with other runs for its first half, its sign-off
spec check of `signoff/slicer.toml` took 1674 s and that of `signoff/slicer_core.toml`
146 s. `signoff/slicer_core.toml` ended SIGNOFF PASS. `signoff/slicer.toml` ended SIGNOFF
FAIL: its spec check was OPEN (every failing row pending), but under the planted circuit
fault the trim bench stopped with the threshold at code 16 more than 20 mV below that at
code 15, which the bench's bracket does not reach, so the fault gave an error instead of
a failing trim_range_pos (faults check, 774 s). The bracket of that carry has to be
widened further; the bisection of the fault's +31 end at tt alone gives about 36 mV
against 40 mV.
