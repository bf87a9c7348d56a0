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

The whole-circuit benches of signoff/auroraring.toml simulate the extracted core (capacitance only) with the
counter and synchronizer schematics. "Run D" is the CI run of commit a994ea3 (`.ci/run` on a clean clone
with an empty HOME, which runs `signoff run` on signoff/auroraring.toml and signoff/core.toml side by side
with 12 jobs each on 8 cores). Every simulation uses the trapezoidal method with reltol 1e-4, and the sample
bench adds `set xtrtol=7` and a 50 ps maximum step in every whole-circuit run. Earlier figures, taken with
gear, are in the design notes and the design review. Mismatch samples are signoff's seeds 1 and 2 (1 to 30
for the skew). A figure that misses its limit is listed in signoff/pending with its reason.

| Figure | Limit | Result | Run |
|---|---|---|---|
| Ring node frequency, all-zero configuration | 500 MHz or more | 379.6 MHz (tt), 220.5 MHz (ss_cold), 231.5 MHz (ss_hot), 594.5 MHz (ff_cold), 553.8 MHz (ff_hot); unmet at tt, ss_cold and ss_hot | run D, race bench, nominal devices |
| Ring node frequency, tuned configuration | 500 MHz or more | 380.1 MHz (tt, samples 1 and 2), on a stand-in configuration; unmet | run D, race bench |
| Injection skew, whole circuit | 5 ps or less | worst 2.82 ps (ss_hot), 2.53 ps (ss_cold), 1.76 ps (tt), 0.81 ps (ff_cold), 0.77 ps (ff_hot), all on sample 6 | run D, skew bench, 30 samples a corner |
| Injection skew, core alone | 5 ps or less | worst 4.08 ps (ss_cold), 3.72 ps (ss_hot), 2.07 ps (tt), 1.16 ps (ff_cold), 1.06 ps (ff_hot) | run D, signoff/core.toml, 30 samples a corner |
| DRC, LVS of the core | clean, match | 0 errors, match | run D, signoff/core.toml |
| Planted faults | each fails its row | ring turn via left out fails LVS, NAND B drawn weak fails injection_skew_core, two-read stop rule fails the stop-rule test | run D |
| LU.b and wide-line spacing of the core | 0 | 0 | `make rules` |
| Core area, ring and injector | 2,000 um2 budget | 5,062 um2 (273.6 um by 18.5 um), unmet | `make core` |
| COUNT against the ring cycles | 0 cycles | exact in 19 of 20 races, one short at tt sample 2 (runt at the tap), unmet | run D, sample bench |
| Race length of the COUNT races | 30 to 100 cycles | 38 to 66 cycles | run D, sample bench |
| Reset plus readout overhead | 30 ns or less | 26.2 ns to 27.8 ns | run D, sample bench |
| Supply current while racing, tt | 1 mA or less | 679.8 uA | run D, current bench, nominal devices |
| Counter held at 511 for 40 ns, running and stopped | 0 failed checks | 0 at every corner | run D, saturate bench (row of the project's own) |
| Count held with the tap stopped for 40 ns | 0 errors | 0 at every corner | run D, pulse bench (row of the project's own) |
| Outputs unknown after reset | 0 | 0 | run D, logic bench (reset test) |
| Element sigma(t_f - t_r), stage inverters | 2.5 ps to 5 ps budget at ss_cold | 5.48 ps and 5.15 ps (ss_cold), 3.42 ps and 3.35 ps (tt), unmet | run D, sample bench characterisation |
| Counter settling, 255 to 256 | 2.9 ns budget at ss_hot | 1.50 ns (tt), 2.43 ns (ss_cold), 2.39 ns (ss_hot), 0.99 ns (ff_cold), 1.08 ns (ff_hot) | run D, sample bench |
| Stage delay, mean of rise and fall | 210 ps budget at ss, 116 ps at tt | 210.4 ps (ss_cold), 204.9 ps (ss_hot), 127.8 ps (tt), with the plan's loads and gear | `make stage` |
| Shortest tap phase counted | 2 stage delays / 1.3 | 325.2 ps high and 307.3 ps low against 327.1 ps (ss_hot), 123.6 ps and 122.3 ps against 137.0 ps (ff_cold), with the plan's loads and gear | `make pulse` |
| Runt at the tap counted | | 0.2 V to 0.3 V past VDD/2 at ff_cold, tt and ss_cold | `make runt` |
| Stop rule, races cut short | 0 | 0 of 8,000 (four revolution periods); the two-read rule as a planted [[fault]] cuts 3,413 | `make test`, `signoff run` (faults) |
| Synchronizer flop time constant | | 63.4 ps (tt), 266 ps (ss_cold); mean time between failures 1.7 ms at ss_cold | `make synchronizer` |

In run D, COUNT equalled the ring cycles in 19 of 20 races. The miss, at tt sample 2, ended in a runt at
the tap node that crossed VDD/2 for 193 ps while the next ring node never crossed, and the reading counted
it while the tap buffer did not (unmet, listed). The same kind of runt was missed at ss_hot on the extracted
core with gear and at ff_cold on the schematic (design notes). Run D took 71.5 minutes on 8 cores, over the
45 minute aim of CI. Its ten sample runs took 2,269 s to 3,259 s of CPU each, 90% of the CPU of the run
(design notes).

The ring-frequency rows are unmet at tt, ss_cold and ss_hot. No 4:1 transmission-gate stage reaches 500 MHz
at the slow corners in this kit, and the drawn ring nodes carry about 17.5 fF of wiring against the 1 fF of
the plan. The model, tuner and controller flow are not built yet, so their rows stay open. Every open row
stands in signoff/pending with its reason.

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
`make corners` (race, skew, sample and current at every corner, as in CI), `make gds` and `make core` (the
drawn core and its own sign-off), `make rules` (LU.b and wide-line spacing on the core's GDS) and `make runt`
(runts at the tap into the tap buffer and counter). The benches outside CI take their
configuration from benches/design.toml, which adds them and two crossing corners to the sign-off one.

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block: stage, injector, tap buffer, core, TSPC, counter, synchronizer, controller wrapper, top level |
| rtl/ | controller and sampler in SystemVerilog, and the d_cosim wrapper |
| benches/ | ngspice decks of the race, skew (whole circuit and core alone), supply current, saturation, pulse, stage and floor benches, the synchronizer and runt benches, and the configuration of the benches outside CI |
| layout/ | gdstk script of the core, its plot, and the project's own measurement of LU.b and the wide-line spacing rules |
| auroraring/ | waveform measurements, the sample bench and the logic bench driver |
| tests/ | Python tests, Icarus tests (tests/rtl) and the project's own test inputs (tests/cases) |
| signoff/ | the sign-off configurations of the IP and of the core alone, the locked limits and the pending list |
| doc/ | design review and design notes |
