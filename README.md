# auroraring

auroraring is a true random number generator IP for the secure subsystem of an IHP SG13G2 system-on-chip.
Two falling edges are launched half a ring apart into an even ring of eighteen inverting elements. Each
revolution changes the gap between them by the residual rise-fall mismatch of the ring plus thermal noise,
and when one edge overtakes the other the ring stops. A ripple counter clocked from the ring counts the
revolutions, a synchronizer brings the count into the CLK domain, and the three least significant bits of
the count are the random output. Each of the sixteen stages holds four power-gated inverters behind a
transmission-gate 4:1 mux, so a controller can tune the ring until the mean count sits in a window (70 to
85 by default).

```
              CFG[31:0]                 TAP (stage 4)               COUNT[8:0]                COUNT_SYNC[8:0]
 controller ─────────────┐   ┌────────────────────────────┐ ───────► counter ─────────────► synchronizer ──────────► controller
 (SystemVerilog)  START ─┴─► │ injector + 16-stage ring   │           TSPC bit 0,              2 x sg13g2_dfrbp_1
                             │ (the drawn core)           │ ─► dummy  8 x sg13g2_dfrbp_1       per bit, rising
                 CNT_RST_N ──┼────────────────────────────┼─────────► saturates at 511         then falling CLK
                             └────────────────────────────┘
```

The core (ring and injector) is drawn and signed off on its own. The counter and synchronizer are
schematics with estimated wire loads, and the controller has its sampler in manual mode only (the tuner,
the model and the controller's flow come later).

![auroraring_core](doc/auroraring_core.png)

The plot is drawn by `python3 layout/plot_core.py` from build/gds/auroraring_core.gds, which
`python3 layout/auroraring_core.py` (or `make gds`) writes. The core is two rows of nine tiles, 273.6 um by
18.5 um: stages 13 to 16, NAND A and stages 1 to 4 along the top, and the point-symmetric image below.

## Results

All figures come from the schematic, none from an extracted layout or the model. "Run A" is
`signoff run signoff/auroraring.toml -j 8` at commit 6824f90, which took 48 minutes on 8 cores. The sample
bench's choice of configurations changed after run A (two checked configurations of each sign, see the
design notes), and "run B" is `signoff sim signoff/auroraring.toml sample --corner ss_cold,tt --samples 2`
on that rule. The sample bench uses `set xtrtol=7` and a 50 ps maximum step in every whole-circuit run.
Mismatch samples are signoff's seeds 1 and 2 (1 to 30 for the skew). A figure that misses its limit is
listed in signoff/pending with its reason.

| Figure | Limit | Result | Run |
|---|---|---|---|
| COUNT minus ring cycles, two races a sample | 0 | 0 in all 20 races of run A (every corner, both samples) and in all 8 races of run B | runs A and B |
| Shorter and longer race | 30 to 100 cycles | run A: 25 to 94, one race of 25 cycles at ss_cold sample 1 (the reason for the new rule); run B: 33 to 47 (tt and ss_cold, both samples) | runs A and B |
| Overhead, last ring edge to next START | 30 ns or less | 26.2 ns (ff_cold) to 27.8 ns (ss_cold) | run A |
| Counter settling, 255 to 256 | 2.9 ns budget at ss_hot | 1.50 ns (tt), 2.46 ns (ss_cold), 2.42 ns (ss_hot), 1.00 ns (ff_cold), 1.09 ns (ff_hot) | run A, sample bench |
| Ring node frequency, all-zero configuration | 500 MHz or more | 485.2 MHz (tt), 286.8 MHz (ss_cold), 301.4 MHz (ss_hot), 748.1 MHz (ff_cold), 697.7 MHz (ff_hot); unmet at tt, ss_cold and ss_hot | run A, race bench, nominal devices |
| Ring node frequency, tuned configuration | 500 MHz or more | 485.7 MHz and 484.8 MHz (tt, samples 1 and 2), on a stand-in configuration; unmet | run A, race bench |
| Ring node frequency in the whole circuit, slowest race | 250 MHz budget | 281 MHz (ss_cold) | run A, sample bench |
| Injection skew | 5 ps or less | worst 3.83 ps (ss_cold, sample 3); 1.80 ps (tt), 3.01 ps (ss_hot), 1.14 ps (ff_cold), 0.99 ps (ff_hot) | run A, skew bench, 30 samples a corner |
| Supply current while racing, tt | 1 mA or less | 673.9 uA | run A, current bench, nominal devices |
| Counter held at 511 for 40 ns, running and stopped | 0 failed checks | 0 at every corner | run A, saturate bench (row of the project's own) |
| Count held with the tap stopped for 40 ns | 0 errors | 0 at every corner | run A, pulse bench (row of the project's own) |
| Outputs unknown after reset | 0 | 0 | run A, logic bench (reset test) |
| Element sigma(t_f - t_r), stage inverters | 2.5 ps to 5 ps budget at ss_cold | 4.33 ps and 4.54 ps (ss_cold), 2.43 ps and 2.39 ps (tt) | run A, sample bench |
| Stage delay, mean of rise and fall | 210 ps budget at ss, 116 ps at tt | 210.4 ps (ss_cold), 204.9 ps (ss_hot), 127.8 ps (tt) | `make stage` |
| Shortest tap phase counted | 2 stage delays / 1.3 | 325.2 ps high and 307.3 ps low against 327.1 ps (ss_hot), 123.6 ps and 122.3 ps against 137.0 ps (ff_cold) | `make pulse` |
| Stop rule, races cut short | 0 | 0 of 8,000 (four revolution periods); the two-read rule as a planted [[fault]] cuts 3,413 | `make test`, `signoff run` (faults) |
| Synchronizer flop time constant | | 63.4 ps (tt), 266 ps (ss_cold); mean time between failures 1.7 ms at ss_cold | `make synchronizer` |

The ring-frequency rows are unmet at tt, ss_cold and ss_hot. No 4:1 transmission-gate stage reaches 500 MHz
at the slow corners in this kit, and three attempts with the analysis are in the design notes. The model,
tuner, layout and controller flow are not built yet, so their rows stay open. Every open row stands in
signoff/pending with its reason.

## Use

The tools are those of the machine image: ngspice 45 with the kit's OSDI models, Icarus Verilog, Python 3
with NumPy and pytest, and `signoff`, the project's sign-off tool. signoff runs every bench at the
corners of the specification and judges each figure. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

Set up and run the whole circuit at typical (the sample and supply current benches, schematic):

    make typ

Test, as CI does (installs packages, builds the co-simulation, runs the own tests, prints signoff/pending
and runs `signoff run` on every configuration in signoff/):

    .ci/run

Other targets: `make test` (RTL tests in Icarus, the stop-rule sweep, the
co-simulation smoke test and the Python tests), `make stage` and `make floor` (stage delay, FO4 and
transmission-gate resistance at tt, ss_cold and ss_hot), `make pulse` (pulse-width sweep of tap buffer and
counter at ss_hot and ff_cold), `make synchronizer` (ripple delays, synchronizer timing, flop time
constant), `make crossings` (the shortest benches at the crossings of the specification's ranges) and
`make corners` (race, skew, sample and current at every corner, as in CI). The benches outside CI take their
configuration from benches/design.toml, which adds them and two crossing corners to the sign-off one.

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block: stage, injector, tap buffer, core, TSPC, counter, synchronizer, controller wrapper, top level |
| rtl/ | controller and sampler in SystemVerilog, and the d_cosim wrapper |
| benches/ | ngspice decks of the race, skew, supply current, saturation, pulse, stage and floor benches, the synchronizer benches, and the configuration of the benches outside CI |
| auroraring/ | waveform measurements, the sample bench and the logic bench driver |
| tests/ | Python tests, Icarus tests (tests/rtl) and the project's own test inputs (tests/cases) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review and design notes |
