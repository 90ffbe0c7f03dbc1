# Data slicer for a 1.6 Gb/s half-rate receiver on IHP SG13G2

The slicer is the data sampler of one half of a 1.6 Gb/s half-rate serial receiver. It is
a double-tail latch-type sense amplifier clocked at 800 MHz, so it samples every second
bit centre. Its input offset is cancelled at power-on by a successive-approximation
search in SystemVerilog, which enables binary-weighted PMOS devices in parallel with the
precharge transistors of the first stage. Nothing capacitive is added to the integration
nodes. Every device is sg13_lv, and the supply range is 1.08 V to 1.32 V over -40 C to
105 C.

In this landing every analog block is a first-cut schematic with junction areas and
estimated wire loads. No block is drawn yet, so no figure below comes from an extracted
layout.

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
| trim_array | `spice/trim_array.spice` | PMOS bits of 1, 2, 4, 8 and 16 units on di, each gated by a NAND of its enable and ckd, and a half-unit bit |
| second_stage | `spice/second_stage.spice` | transfer pair on di, cross-coupled inverters on a clocked PMOS tail |
| sr_latch | `spice/sr_latch.spice` | input inverters into a NAND SR latch that holds q through reset |
| clock_buffer | `spice/clock_buffer.spice` | ck in phase, ckb inverted with aligned edges, ckd for the trim drivers |
| cm_tie | `spice/cm_tie.spice` | series gates from the pins in data mode, shunt gates to vcm during calibration, one impedance in both modes |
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

## Results

All figures come from schematics ("schematic" below) and from the runs named beside
them, made with `signoff sim signoff/slicer.toml BENCH --corner CORNERS` on the circuit
of commit 2cd1202 (nothing in spice/ has changed since). The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C) and ff_hot
(1.32 V, 105 C), with vcm at 0.85 V. Rows with samples use the row's fixed-seed mismatch
samples.

| Row | Limit | Figure | Corners and samples | Run |
|---|---|---|---|---|
| Bit errors after calibration | 0 | 0 at every sample, held codes -1 to 4 | tt, 3 samples | `slice --corner tt` |
| Bit errors after calibration, every corner | 0 | 0 at every sample, held codes 1 to 3 at ss_cold and -2 to 4 at ff_hot | ss_cold and ff_hot, 3 samples each | `slice --corner ss_cold,ff_hot` |
| Bits compared after calibration | at least 127 | 127 at every sample | three corners, 3 samples each | both slice runs |
| Residual offset after calibration | ±3 mV | -0.92 to 0.83 mV at tt, -0.54 to 1.08 mV at ss_cold, -1.54 to 0.83 mV at ff_hot | 12 samples at each corner | `residual --corner tt,ss_cold,ff_hot` |
| Trim range, code 0 to +31 | at least 40 mV | 48.9 mV at tt, 44.8 mV at ss_cold, 56.3 mV at ff_hot | three corners | `trim --corner tt,ss_cold,ff_hot` |
| Trim range, code 0 to -31 | at least 40 mV | 49.0 mV at tt, 44.7 mV at ss_cold, 56.2 mV at ff_hot | three corners | as above |
| Mean trim step | at most 2 mV | 1.58 mV at tt, 1.44 mV at ss_cold, 1.81 mV at ff_hot | three corners | as above |
| Clock-to-Q at 5 mV overdrive | at most 500 ps | 324.4 ps at tt, 483.9 ps at ss_cold, 253.1 ps at ff_hot | three corners | `delay --corner tt,ss_cold,ff_hot` |
| Delay penalty at code ±31 | at most 30 ps | 11.6 ps at tt, 4.7 ps at ss_cold, 12.4 ps at ff_hot | three corners | as above |
| Power, worst of codes -31, 0, +31 | at most 500 uW | 435.1 uW | tt | `power --corner tt` |
| Offset shift at -40 C and 105 C after a trim at 27 C | ±5 mV | -2.5 to 2.0 mV (shift at -40 C -1.5 to 1.5 mV, at 105 C -2.5 to 2.0 mV), held codes -3 to 4 | tt, 10 samples | `drift --corner tt` |
| Model against transistors | ±1 code | not built yet | | |
| Kickback at xp, xn during the search (stretch) | at most 3 mV | **20.2 mV at tt, 21.2 mV at ss_cold, 17.8 mV at ff_hot (not met)**; at the pins during data 1.9 mV to 2.0 mV | three corners | `kickback --corner tt,ss_cold,ff_hot` |
| Input-referred noise, estimate from .noise (stretch) | at most 1 mV rms | 0.43 mV at tt, 0.34 mV at ss_cold, 0.49 mV at ff_hot | three corners | `noise --corner tt,ss_cold,ff_hot` |

The trim step and range at the two extreme corners were printed with
`signoff sim signoff/slicer.toml trim --corner ss_cold,ff_hot`:

| Corner | Range to +31 | Range to -31 | Mean step |
|---|---|---|---|
| ss_cold | 44.8 mV | 44.7 mV | 1.44 mV |
| ff_hot | 56.3 mV | 56.2 mV | 1.81 mV |

Outside CI the trim bench was also run once at the crossings of the ranges. At tt with
-40 C and 105 C (`signoff sim signoff/slicer.toml trim --corner tt --at temp=-40,105`)
the step is 1.50 mV and 1.71 mV, within 4.8 % and 8.2 % of its 1.58 mV at 27 C. At ff
with 1.08 V and 105 C (`--corner ff_hot --at vdd=1.08`) the ranges are 55.2 mV and
55.3 mV with a step of 1.78 mV, and at ss with 1.32 V and -40 C (`--corner ss_cold --at
vdd=1.32`) 42.3 mV and 42.4 mV with a step of 1.37 mV. The sf and fs corners are not
corners of the sign-off configuration, so the deck that signoff wrote for the trim bench
at ss_cold was run by plain ngspice with the kit's mos_sf and mos_fs sections, typical
passives, 1.2 V and 27 C: the ranges are 51.4 mV and 51.5 mV at sf and 47.1 mV and
47.2 mV at fs, steps of 1.66 mV and 1.52 mV. The delay bench has not been run at these
crossings.

`make sweep` runs the sweep bench, the threshold at every code from -31 to +31, over
mismatch samples, and plots it. On the first trim array at tt without mismatch it showed
the threshold falling by 0.08 mV from code 15 to 16, which led to the present drivers.
On the present circuit only codes 7, 8, 15 and 16 have been bisected at tt without
mismatch, which gives steps of 1.82 mV and 1.46 mV at the two carries against a mean
step of 1.58 mV. The sweep under mismatch is not recorded yet.

Rows that are not met, and every part that is not built yet, are listed with their
reasons in `signoff/pending`.

## Running

The main job runs the slice bench at tt: power-on, calibration, then PRBS7 at 1.6 Gb/s
and ±5 mV, printing the bit errors, the bits compared and the held code of each of three
mismatch samples.

    make slice

The tests build the calibration logic, run its Icarus test, and run the whole sign-off:

    make test

`make BENCH CORNER=ss_cold` runs one bench at one corner, and `make logic-test` runs the
logic test alone.

## Tools

The project needs the `signoff` command, ngspice 45 with the XSPICE d_cosim model,
Verilator (through `ngspice vlnggen`), Icarus Verilog, Python 3 and the IHP SG13G2 kit
under `$PDK_ROOT`. `signoff run signoff/slicer.toml` ends with one verdict line, and only
SIGNOFF PASS is signed off. This landing ends SIGNOFF OPEN: every item that fails is on
the pending list.

## Speed

The slice bench, the longest whole-circuit transient at 244 ns, took 348.6 s of user
time for its three samples at tt, run alone with `time signoff sim signoff/slicer.toml
slice --corner tt` on the 8 cores: 116 s of one core for each run, or 0.48 s of one core
per simulated ns. Every whole-circuit transient stays under 2.5 minutes of one core
(slice 244 ns, residual 212 ns, kickback 136 ns). The drift deck runs three transients
of 212 ns in one ngspice run, about 305 s of one core in all by the same rate, so the
run exceeds 2.5 minutes by about a factor of two though no transient does. The three
transients must share one run, because the held code of the first is forced in the
other two.

`.ci/run` prints the wall time of the whole run on its last line. On a clean clone of
the commit before this paragraph was added (only this paragraph and the design review's
R10 row differ), with an empty HOME and the machine's 8 cores to itself, it took 1246 s
(20.8 minutes) and ended SIGNOFF OPEN, with the same figures as the table above. The
sign-off's spec check took 1205 s of that and its faults check 34 s.
