# auroraring

auroraring is a true random number generator IP for the secure subsystem of an IHP SG13G2 system-on-chip.
Two falling edges are launched half a ring apart into an even ring of eighteen inverting elements. Each
revolution changes the gap between them by the residual rise-fall mismatch of the ring plus thermal noise,
and when one edge overtakes the other the ring stops. A ripple counter clocked from the ring counts the
revolutions, a synchronizer brings the count into the CLK domain, and the three least significant bits of
the count are the random output. Each of the sixteen stages holds four power-gated inverters behind a
transmission-gate 4:1 mux, and a controller in SystemVerilog tunes the ring until the mean count sits in a
window (70 to 85 by default), checking every block of 256 samples with the block mean and the health tests
of NIST SP 800-90B.

```
              CFG[31:0]                 TAP (stage 4)               COUNT[8:0]                COUNT_SYNC[8:0]
 controller ─────────────┐   ┌────────────────────────────┐ ───────► counter ─────────────► synchronizer ──────────► controller
 (SystemVerilog)  START ─┴─► │ injector + 16-stage ring   │           TSPC bit 0,              2 x sg13g2_dfrbp_1
                             │ (the drawn core)           │ ─► dummy  8 x sg13g2_dfrbp_1       per bit, rising
                 CNT_RST_N ──┼────────────────────────────┼─────────► saturates at 511         then falling CLK
                             └────────────────────────────┘
```

The core (ring and injector) is drawn and signed off on its own, and every whole-circuit bench simulates its
extraction. The counter and synchronizer are schematics with estimated wire loads. The controller runs in
ngspice through d_cosim in the whole-circuit benches, around the real-number model in Verilator for the
tuning, throughput and entropy figures, and through the kit's OpenROAD flow. The datasheet is
doc/datasheet.rst.

![auroraring_core](doc/auroraring_core.png)

The plot is drawn by `python3 layout/plot_core.py` from build/gds/auroraring_core.gds, which
`python3 layout/auroraring_core.py` (or `make gds`) writes. The core is two rows of nine folded tiles,
162.45 um by 29.40 um: stages 13 to 16, NAND A and stages 1 to 4 along the top, and the point-symmetric
image below.

## Results

Every figure below comes from the CI run of commit 7122fc4 (`.ci/run` on a clean clone with an empty
HOME, which runs `signoff run` on signoff/auroraring.toml and signoff/core.toml side by side on 8 cores),
unless its row names another command. The whole-circuit benches simulate the extracted core (capacitance
only) with the counter and synchronizer schematics. Every simulation uses the trapezoidal method with reltol
1e-4, and the sample bench adds `set xtrtol=7` and a 50 ps maximum step in every run. Mismatch samples are
signoff's seeds 1 and 2 (1 to 30 for the skew). Model figures come from the real-number model with its
parameters measured at the same corner and sample. A figure that misses its limit is listed in
signoff/pending with its reason.

| Figure | Limit | Result | Source |
|---|---|---|---|
| Ring node frequency, all-zero configuration | 500 MHz or more | 509.0 MHz (tt), 300.1 MHz (ss_cold), 312.7 MHz (ss_hot), 791.6 MHz (ff_cold), 738.9 MHz (ff_hot); unmet at ss_cold and ss_hot, out of reach | race bench, extracted core, nominal devices |
| Same, with the kit's wiring factor on the ring nodes | | 297.5 MHz (ss_cold), 310.1 MHz (ss_hot) | race bench, f_zero_capscaled_mhz |
| Ring node frequency, tuned configuration | 500 MHz or more | 513.6 MHz and 513.7 MHz (tt, samples 1 and 2), each in the tuner's pick for its own die at ss_cold (0x088d8afb and 0x6487fb38) | race bench, extracted core, picks from `make tuned` |
| COUNT against the ring cycles | 0 cycles | exact in all 20 races (five corners, samples 1 and 2), under the reading of a cycle as a tap rise that ring node n5 answers | sample bench, whole circuit |
| Race length of the COUNT races | 30 to 100 cycles | 34 to 44 cycles, each sample one race narrowing the high tap phase and one the low | sample bench |
| Reset plus readout overhead | 30 ns or less | 26.2 ns to 27.8 ns (the larger of the measured one and the 255-to-256 settling, one CLK period and the capture-to-START delay) | sample bench |
| Injection skew, whole circuit | 5 ps or less | worst 3.31 ps (ss_cold), 2.53 ps (ss_hot), 1.28 ps (tt), 0.80 ps (ff_cold), 0.77 ps (ff_hot) | skew bench, extracted core, 30 samples a corner |
| Injection skew, core alone | 5 ps or less | worst 2.83 ps (ss_cold), 2.10 ps (ss_hot), 1.11 ps (tt), 0.63 ps (ff_cold), 0.71 ps (ff_hot) | signoff/core.toml, 30 samples a corner |
| Supply current while racing, tt | 1 mA or less | 705.4 uA | current bench, nominal devices |
| DRC, LVS of the core | clean, match | 0 errors, match; SIGNOFF PASS for signoff/core.toml | signoff/core.toml |
| Ring node wiring, worst node | 5 fF or less (row of the project's own) | 4.87 fF (dummy node n13), 3.20 fF stage to stage | signoff/core.toml, wiring bench |
| Core area, ring and injector | 4,800 um2 budget | 4,776 um2 (162.45 um by 29.40 um) | `make core` |
| Model against transistor ring frequency | 3% or less | 0.12% (tt), 0.16% (ss_cold), 0.13% (ss_hot), 0.20% (ff_cold), 0.27% (ff_hot) | model bench, nominal devices |
| Raw throughput, 3 bits a sample, ss_cold | 8 Mb/s or more | 10.89 Mb/s and 11.53 Mb/s at tuned means of 77.0 and 71.9 cycles | model bench, samples 1 and 2 |
| Tuning within 500 trials, 100 dies, ss_cold | 95% or more | 100% on both samples, median 9 trials, 95th percentile 28 and 50; no misses | model bench, samples 1 and 2 |
| NIST frequency, runs and approximate entropy on 1 Mbit (stretch) | P-value 0.01 or more | P-values below 1e-6 on both samples, missed (the stretch row is expected to be missed at the default window) | model bench, ss_cold |
| Energy per raw bit, tt (stretch) | 20 pJ/bit or less | 42.9 pJ/bit, missed (22.2 pJ/bit and 26.6 pJ/bit at ss_cold on the tuned dies) | model bench, nominal devices, at a mean of 77.5 cycles |
| Min-entropy per 3-bit sample | | 0.35 bits and 0.33 bits (samples 1 and 2); a jitter estimate of 104 fs an element at ss_cold, 0.63 ps of gap jitter a revolution | model bench, ss_cold, most common value estimate on the jitter estimate from .noise |
| Mean count before and after tuning | | 87.2 and 184.1 cycles in the all-zero configuration before tuning, 77.0 and 71.9 after | model bench, ss_cold |
| Logic bench failures | 0 | 0 of 6 cases | logic bench around the model (Verilator) |
| Outputs unknown after reset | 0 | 0 | logic bench (reset test, Icarus) |
| Controller flow: violations, setup and hold slack | 0, not negative | 0 violations, setup slack 0.172 ns, hold slack 0.118 ns | flow bench, slow and fast corners, 5% derate |
| Counter held at 511 for 40 ns, running and stopped | 0 failed checks | 0 at every corner | saturate bench (row of the project's own) |
| Count held with the tap stopped for 40 ns | 0 errors | 0 at every corner | pulse bench (row of the project's own) |
| Planted faults | each fails its row | ring turn via left out fails LVS, NAND B drawn weak fails injection_skew_core, stage headers and footers drawn an eighth of their width fail throughput (6.11 and 6.83 Mb/s), two-read stop rule fails the stop-rule test, CFG_IN write that keeps the block fails logic_bench | faults of both configurations |
| Element sigma(t_f - t_r), stage inverters | 2.5 ps or more at ss_cold | 3.69 ps and 3.65 ps (ss_cold), 3.60 ps and 3.39 ps (ss_hot), 2.34 ps and 2.18 ps (tt) | sample bench characterisation |
| Prediction of Delta against the checks, rms | 3 ps aim | 1.3 ps to 1.4 ps (tt), 2.5 ps and 3.7 ps (ss_cold), 2.9 ps and 2.0 ps (ss_hot), 1.0 ps to 1.8 ps (ff corners) | sample bench |
| Runt thresholds, stage 5 against tap buffer and counter | 40 mV gap | worst gap 26.6 mV (ff_hot, high phase) | `make runt`, five corners, both phases |
| Shortest tap phase counted | 2 element delays / 1.3 | 357.1 ps high and 377.0 ps low against 373.7 ps (ss_hot), 130.9 ps and 145.0 ps against 145.0 ps (ff_cold) | `make pulse` |
| Stop rule, races cut short | 0 | 0 of 8,000 (four revolution periods); the two-read rule cuts 6,787 | `make test` |
| Synchronizer | | flop time constant 266 ps at ss_cold; two-rank chain 3.3 s between failures of continuous racing there | `make synchronizer` |
| CI | 60 min and 300 CPU-minutes | 58.0 minutes and 388.7 CPU-minutes on 8 cores, over the CPU budget (the ten sample runs 1,109 s to 1,694 s each, 230.0 CPU-minutes; the same runs took 175 CPU-minutes in the CI run of commit 7d17273, 272.5 in all); SIGNOFF OPEN for signoff/auroraring.toml, SIGNOFF PASS for signoff/core.toml | `.ci/run` |

The ring-frequency row is unmet at ss_cold and ss_hot. No 4:1 transmission-gate stage reaches 500 MHz at the
slow corners in this kit, and four attempts are recorded in the design notes ('Ring frequency attempts').
The folded tile meets 500 MHz at tt on the extracted core and keeps the ring above the 245 MHz that the
throughput row needs at ss_cold at a mean of 85. The model's min-entropy per sample came out below the 0.40
bits that the health tests' cutoffs follow from. Cutoffs that catch the logic bench's 53-sample lock need
0.385 bits or more, which the model does not give at every tuned mean of the default window, so that gap
stands in signoff/pending as out of reach, with three recorded attempts. The two stretch rows are printed
and missed. CI took 388.7 CPU-minutes against its budget of 300: the same runs cost about 24% more CPU on
this machine than in the run of commit 7d17273, and the planted model fault adds about 20 CPU-minutes. That
miss stands in signoff/pending as ci-cpu-budget, and the design notes ('CI over its CPU budget') give the
measurements.


## Use

The tools are those of the machine image: ngspice 45 with the kit's OSDI models, Icarus Verilog, Verilator,
Yosys, OpenROAD with the kit's stock flow (FLOW_HOME), KLayout, Python 3 with NumPy, pytest and matplotlib,
and `signoff`, the project's sign-off tool, which the project needs and does not contain. signoff runs every
bench at the corners of the specification and judges each figure. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

Test, as CI does (installs packages, builds the co-simulation, runs the own tests, prints signoff/pending
and runs `signoff run` on every configuration in signoff/):

    .ci/run

| Target | What it runs |
|---|---|
| `make test` | RTL tests in Icarus, the stop-rule sweep, the co-simulation smoke test and the Python tests |
| `make typ` | the sample and supply current benches at typical |
| `make corners` | race, skew, sample, current, saturate and pulse at every corner |
| `make gds`, `make core` | the drawn core, and its own sign-off (DRC, LVS, extraction, wiring, skew) |
| `make rules` | LU.b and wide-line spacing measured on the core's GDS |
| `make model` | the model fitted at every corner, and with the tuner on both mismatch samples at ss_cold |
| `make tune DIES=100 CORNER=ss_cold` | the tuning yield over DIES model dies, with the misses by die |
| `make tuned` | the race bench's tuned configurations: the tuner's pick for the model bench's own die at ss_cold on samples 1 and 2, written to tests/cases/race_tuned.txt |
| `make flow` | the controller through the stock OpenROAD flow |
| `make datasheet` | the datasheet's plots from the last sign-off run |
| `make stage`, `make floor` | stage delay, FO4 and transmission-gate resistance at tt, ss_cold and ss_hot |
| `make pulse` | pulse-width sweep of tap buffer and counter at ss_hot and ff_cold |
| `make runt` | runt thresholds of stage 5 and of the tap buffer and counter, five corners, both phases |
| `make synchronizer` | ripple delays, synchronizer timing, the flop's time constant and the chain's failure rate |
| `make crossings` | the shortest benches at the crossings of the specification's ranges |

The benches outside CI take their configuration from benches/design.toml, which adds them and two crossing
corners to the sign-off one.

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block: stage, injector, tap buffer, core, TSPC, counter, synchronizer, controller wrapper, top level |
| rtl/ | controller, sampler, tuner and health tests in SystemVerilog, and the d_cosim wrapper |
| model/ | the real-number model of ring, counter and synchronizer, and one model die around the controller |
| benches/ | ngspice decks of the race, skew, supply current, saturation, pulse, stage and floor benches, the synchronizer and runt benches, and the configuration of the benches outside CI |
| flow/ | the controller's configuration and constraints for the stock OpenROAD flow |
| layout/ | gdstk script of the core, its plot, and the project's own measurement of LU.b and the wide-line spacing rules |
| auroraring/ | waveform measurements, the race, sample, model, logic and flow benches, the race bench's picks, the ring node wiring, the jitter estimate, the model dies, and the entropy and NIST tests |
| tests/ | Python tests, Icarus and Verilator benches (tests/rtl) and the project's own test inputs (tests/cases) |
| signoff/ | the sign-off configurations of the IP and of the core alone, the locked limits and the pending list |
| doc/ | datasheet, design review, design notes, plots and their generator |
