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

Every figure below comes from the CI run of commit 205e84c (`.ci/run` on a clean clone with an empty
HOME, which runs `signoff run` on signoff/auroraring.toml and signoff/core.toml side by side on 8 cores),
unless its row names another command. The whole-circuit benches simulate the extracted core (capacitance
only) with the counter and synchronizer schematics. Every simulation uses the trapezoidal method with reltol
1e-4, and the sample bench adds `set xtrtol=7` and a 50 ps maximum step in every run. Mismatch samples are
signoff's seeds 1 and 2 (1 to 30 for the skew). Model figures come from the real-number model with its
parameters measured at the same corner and sample. A figure that misses its limit is listed in
signoff/pending with its reason.

| Figure | Limit | Result | Source |
|---|---|---|---|
| Ring node frequency, all-zero configuration | 500 MHz or more | 505.6 MHz (tt), 298.1 MHz (ss_cold), 310.7 MHz (ss_hot), 786.4 MHz (ff_cold), 734.1 MHz (ff_hot); unmet at ss_cold and ss_hot, out of reach | race bench, extracted core, nominal devices |
| Same, with the kit's wiring factor on the ring nodes | | 295.5 MHz (ss_cold), 308.0 MHz (ss_hot) | race bench, f_zero_capscaled_mhz |
| Ring node frequency, tuned configuration | 500 MHz or more | 503.1 MHz and 506.7 MHz (tt), 782.5 MHz and 788.3 MHz (ff_cold), 727.6 MHz and 734.9 MHz (ff_hot) on samples 1 and 2, each in the tuner's pick for its own die at ss_cold (0xf59f3dc2 and 0x09a501dc); unmet at ss_cold (297.7 MHz and 299.3 MHz) and ss_hot (309.5 MHz and 311.4 MHz), out of reach for the reason that the all-zero configuration is | race bench, extracted core, picks from `make tuned` |
| COUNT against the ring cycles | 0 cycles | exact in all 20 races (five corners, samples 1 and 2), under the reading of a cycle as a tap rise that ring node n5 answers | sample bench, whole circuit |
| Race length of the COUNT races | 30 to 100 cycles | 32 to 44 cycles, each sample one race narrowing the high tap phase and one the low | sample bench |
| Reset plus readout overhead | 30 ns or less | 26.2 ns to 27.8 ns (the larger of the measured one and the 255-to-256 settling, one CLK period and the capture-to-START delay) | sample bench |
| Injection skew | 5 ps or less | worst 3.32 ps (ss_cold), 2.47 ps (ss_hot), 1.34 ps (tt), 0.80 ps (ff_cold), 0.77 ps (ff_hot) | row injection_skew_core of signoff/core.toml, extracted core with its tap and dummy loads, 30 samples a corner |
| Supply current while racing, tt | 1 mA or less | 727.7 uA | current bench, nominal devices |
| DRC, LVS of the core | clean, match | 0 errors, match; SIGNOFF PASS for signoff/core.toml | signoff/core.toml |
| Ring node wiring, worst node | 5 fF or less (row of the project's own) | 4.92 fF (dummy node n13), 4.90 fF (tap node n4), 3.20 fF stage to stage | signoff/core.toml, wiring bench |
| Core area, ring and injector | 4,800 um2 budget | 4,776 um2 (162.45 um by 29.40 um) | `make core` |
| Model against transistor ring frequency | 3% or less | 0.17% (tt), 0.18% (ss_cold), 0.15% (ss_hot), 0.18% (ff_cold), 0.28% (ff_hot) | model bench, nominal devices |
| Raw throughput, 3 bits a sample, ss_cold | 8 Mb/s or more | 10.72 Mb/s and 10.82 Mb/s at tuned means of 76.2 and 75.4 cycles | model bench, samples 1 and 2 |
| Tuning within 500 trials, 100 dies, ss_cold | 95% or more | 100% on both samples, median 8 and 9 trials, 95th percentile 38 and 42; no misses | model bench, samples 1 and 2 |
| NIST frequency, runs and approximate entropy on 1 Mbit (stretch) | P-value 0.01 or more | P-values below 1e-6 on both samples, missed (the stretch row is expected to be missed at the default window) | model bench, ss_cold |
| Energy per raw bit, tt (stretch) | 20 pJ/bit or less | 44.3 pJ/bit, missed (26.3 pJ/bit and 27.3 pJ/bit at ss_cold on the tuned dies) | model bench, nominal devices, at a mean of 77.5 cycles |
| Min-entropy per 3-bit sample | | 0.41 bits and 0.84 bits (samples 1 and 2); a jitter estimate of 104 fs to 106 fs an element at ss_cold, 0.63 ps of gap jitter a revolution | model bench, ss_cold, most common value estimate on the jitter estimate from .noise |
| Mean count before and after tuning | | 154.0 and 60.0 cycles in the all-zero configuration before tuning, 76.2 and 75.4 after | model bench, ss_cold |
| Logic bench failures | 0 | 0 of 6 cases | logic bench around the model (Verilator) |
| Outputs unknown after reset | 0 | 0 | logic bench (reset test, Icarus) |
| Controller flow: violations, setup and hold slack | 0, not negative | 0 violations, setup slack 0.172 ns, hold slack 0.118 ns | flow bench, slow and fast corners, 5% derate |
| Counter held at 511 for 40 ns, running and stopped | 0 failed checks | 0 at every corner | saturate bench (row of the project's own) |
| Count held with the tap stopped for 40 ns | 0 errors | 0 at every corner | pulse bench (row of the project's own) |
| Tap pulses that stage 5 answers and COUNT misses, counts without a VDD/2 crossing, steps of more than one | 0 (row of the project's own) | 0 at every corner in both phases; the counter's threshold lies 7.5 mV (ss_cold, high phase) to 42.7 mV (ff_hot, high phase) below stage 5's | pulse sweep bench, nominal devices, source width swept through both thresholds |
| Planted faults | each fails its row | ring turn via left out fails LVS, NAND B drawn weak fails injection_skew_core, stage headers and footers drawn an eighth of their width fail throughput (6.18 and 6.90 Mb/s), two-read stop rule fails the stop-rule test, CFG_IN write that keeps the block fails logic_bench | faults of both configurations |
| Element sigma(t_f - t_r), stage inverters | 2.5 ps or more at ss_cold | 3.68 ps and 3.51 ps (ss_cold), 3.49 ps and 3.42 ps (ss_hot), 2.09 ps and 2.21 ps (tt) | sample bench characterisation |
| Prediction of Delta against the checks, rms | 3 ps aim | 2.2 ps and 1.2 ps (tt), 2.9 ps and 2.5 ps (ss_cold), 3.7 ps and 3.3 ps (ss_hot), 0.9 ps to 1.7 ps (ff corners) | sample bench |
| Runt thresholds, stage 5 against tap buffer and counter | 40 mV apart (budget) | the counter's 10.7 mV (ss_cold, high phase) to 43.5 mV (ff_hot, high phase) below stage 5's, so it counts every runt that stage 5 answers; 3.5 mV past the budget at ff_hot, where a runt that stage 5 does not answer can be counted | `make runt`, five corners, both phases, nominal devices |
| Shortest tap phase counted | 2 element delays / 1.3 | 332.4 ps high and 360.3 ps low against 384.3 ps (ss_hot), 126.7 ps and 142.3 ps against 150.4 ps (ff_cold); no pulse that stage 5 passed was missed | `make pulse` |
| Stop rule, races cut short | 0 | 0 of 8,000 (four revolution periods); the two-read rule cuts 6,787 | `make test` |
| Synchronizer | | flop time constant 266 ps at ss_cold; two-rank chain 3.3 s between failures of continuous racing there | `make synchronizer` |
| CI | 30 minutes and 180 CPU-minutes on 8 cores (budget) | 61.4 minutes and 415.5 CPU-minutes on 8 cores, over both (the ten sample runs 1,044 s to 1,720 s each, 231.4 CPU-minutes; the race bench on both samples at every corner and the pulse sweep bench, 13.0 CPU-minutes, are new); SIGNOFF OPEN for signoff/auroraring.toml, SIGNOFF PASS for signoff/core.toml | `.ci/run` |

The ring-frequency rows are unmet at ss_cold and ss_hot, in the all-zero and in the tuned configuration. No
4:1 transmission-gate stage reaches 500 MHz at the slow corners in this kit, and four attempts are recorded in
the design notes ('Ring frequency attempts'). The locked rows name those attempts in their out_of_reach
records, but signoff reads each record as the path of a file, finds none and leaves both rows open, as
signoff/pending says. The folded tile meets 500 MHz at tt on the extracted core and keeps the ring above the
245 MHz that the throughput row needs at ss_cold at a mean of 85. The counter counts every tap pulse that
stage 5 answers, and it also counts a runt at the tap up to 10.7 mV to 43.5 mV shallower than those, depending
on the corner (`make runt`), so a race that ends in such a runt publishes one count more than the ring carried.
The model's min-entropy per sample depends on where the tuned mean lands in the window (0.41 bits and 0.84
bits on the dies of this run). Cutoffs that catch the logic bench's 53-sample lock need 0.385 bits or more,
which the model does not give at every tuned mean of the default window, so that gap stands in
signoff/pending as out of reach, with three recorded attempts. The two stretch rows are printed and missed.
CI took 415.5 CPU-minutes and 61.4 minutes against its budget of 180 CPU-minutes and 30 minutes on 8 cores,
so a machine of 2 cores would not finish it within its 120 minutes. That miss stands in signoff/pending as
ci-cpu-budget, and the design notes ('CI over its CPU budget') give the measurements.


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
| `make corners` | race, sample, current, saturate, pulse and pulse sweep at every corner |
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
| auroraring/ | waveform measurements, the race, sample, pulse sweep, model, logic and flow benches, the race bench's picks, the ring node wiring, the jitter estimate, the model dies, and the entropy and NIST tests |
| tests/ | Python tests, Icarus and Verilator benches (tests/rtl) and the project's own test inputs (tests/cases) |
| signoff/ | the sign-off configurations of the IP and of the core alone, the locked limits and the pending list |
| doc/ | datasheet, design review, design notes, plots and their generator |
