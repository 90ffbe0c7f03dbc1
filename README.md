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
them, made with `signoff sim signoff/slicer.toml BENCH --corner CORNERS` on this
commit's circuit. The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C) and ff_hot
(1.32 V, 105 C), with vcm at 0.85 V. Rows with samples use the row's fixed-seed mismatch
samples.

| Row | Limit | Figure | Corners and samples | Run |
|---|---|---|---|---|
| Bit errors after calibration | 0 | 0 at every sample, held codes -4 to 6 | tt, 3 samples | `slice --corner tt` |
| Bit errors after calibration, every corner | 0 | 0 at every sample, held codes -3 to 8 at ss_cold and -7 to 10 at ff_hot | ss_cold and ff_hot, 3 samples each | `slice --corner ss_cold,ff_hot` |
| Bits compared after calibration | at least 127 | 127 at every sample | as above | `slice` |
| Residual offset after calibration | ±3 mV | -1.54 to 1.83 mV at tt, -2.29 to 2.96 mV at ss_cold, -1.42 to 1.08 mV at ff_hot | 12 samples at each corner | `residual --corner tt,ss_cold,ff_hot` |
| Trim range, code 0 to +31 | at least 40 mV | 52.2 mV at tt, 43.4 mV at ss_cold, 57.4 mV at ff_hot | three corners | `trim --corner tt,ss_cold,ff_hot` |
| Trim range, code 0 to -31 | at least 40 mV | 52.0 mV at tt, 43.4 mV at ss_cold, 56.6 mV at ff_hot | three corners | as above |
| Mean trim step | at most 2 mV | 1.68 mV at tt, 1.40 mV at ss_cold, 1.84 mV at ff_hot | three corners | as above |
| Clock-to-Q at 5 mV overdrive | at most 500 ps | 388.8 ps at tt, **731.6 ps at ss_cold (not met)**, 280.2 ps at ff_hot | three corners | `delay --corner tt,ss_cold,ff_hot` |
| Delay penalty at code ±31 | at most 30 ps | 4.3 ps at tt, 10.3 ps at ss_cold, 11.7 ps at ff_hot | three corners | as above |
| Power, worst of codes -31, 0, +31 | at most 500 uW | 312.8 uW | tt | `power --corner tt` |
| Offset shift at -40 C and 105 C after a trim at 27 C | ±5 mV | -4.75 mV to 4.0 mV (shift at -40 C -3.0 to 3.0 mV, at 105 C -4.75 to 4.0 mV), held codes -9 to 13 | tt, 10 samples | `drift --corner tt` |
| Model against transistors | ±1 code | not built yet | | |
| Kickback at xp, xn during the search (stretch) | at most 3 mV | **33.1 mV at tt, 36.4 mV at ss_cold, 32.5 mV at ff_hot (not met)**; at the pins during data 1.9 mV to 2.0 mV | three corners | `kickback --corner tt,ss_cold,ff_hot` |
| Input-referred noise, estimate from .noise (stretch) | at most 1 mV rms | 0.47 mV at tt, 0.38 mV at ss_cold, 0.54 mV at ff_hot | three corners | `noise --corner tt,ss_cold,ff_hot` |

The trim step and range at the two extreme corners were printed with
`signoff sim signoff/slicer.toml trim --corner ss_cold,ff_hot`:

| Corner | Range to +31 | Range to -31 | Mean step |
|---|---|---|---|
| ss_cold | 43.4 mV | 43.4 mV | 1.40 mV |
| ff_hot | 57.4 mV | 56.6 mV | 1.84 mV |

Outside CI the trim bench was also run once at the crossings of the ranges. At tt with
-40 C and 105 C (`signoff sim signoff/slicer.toml trim --corner tt --at temp=-40,105`)
the step is 1.60 mV and 1.78 mV, within 4.7 % and 6.0 % of its 1.68 mV at 27 C. At ff
with 1.08 V and 105 C (`--corner ff_hot --at vdd=1.08`) the ranges are 55.3 mV and
54.6 mV with a step of 1.77 mV, and at ss with 1.32 V and -40 C (`--corner ss_cold --at
vdd=1.32`) 46.3 mV and 46.2 mV with a step of 1.49 mV. The sf and fs corners are not
corners of the sign-off configuration, so the generated tt deck of the trim bench was
run by plain ngspice with the kit's mos_sf and mos_fs sections at 1.2 V and 27 C: the
ranges are 49.9 mV and 49.6 mV at sf and 53.3 mV and 52.8 mV at fs, steps of 1.61 mV and
1.71 mV.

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

The slice bench, the longest whole-circuit transient at 244 ns, took 127.8 s of one
core (127.2 s user and 0.7 s system), about 12 s of it in the kit's model library
calls, so the simulation runs at about 0.47 s of one core per simulated ns. This was
timed with `/usr/bin/time` on `ngspice -b` of the deck that signoff wrote for tt sample 1,
while other runs shared the machine's 8 cores. Every whole-circuit transient stays under
2.5 minutes of one core (slice 244 ns, residual 212 ns, kickback 136 ns). The drift deck
runs three transients of 212 ns in one ngspice run, about 300 s of one core in all, and
so exceeds 2.5 minutes for the run though not for any transient; its 10 samples took
603 s of wall time.

@CITIME@
