# auroraring

auroraring is a true random number generator IP for the secure subsystem of an IHP SG13G2 system-on-chip.
Two falling edges are launched half a ring apart into an even ring of eighteen inverting elements. Each
revolution changes the gap between them by the residual rise-fall mismatch of the ring plus thermal noise,
and when one edge overtakes the other the ring stops. A ripple counter clocked from the ring counts the
revolutions, a synchronizer brings the count into the CLK domain, and the three least significant bits of
the count are the random output. Each of the sixteen stages holds four inverters behind transmission-gate
steering, so a controller can tune the ring until the mean count sits in a window (70 to 85 by default).

```
              CFG[31:0]                 TAP (stage 4)               COUNT[8:0]                COUNT_SYNC[8:0]
 controller ─────────────┐   ┌────────────────────────────┐ ───────► counter ─────────────► synchronizer ──────────► controller
 (SystemVerilog)  START ─┴─► │ injector + 16-stage ring   │           TSPC bit 0,              2 x sg13g2_dfrbp_1
                             │ (the drawn core)           │ ─► dummy  8 x sg13g2_dfrbp_1       per bit, on CLK
                 CNT_RST_N ──┼────────────────────────────┼─────────► saturates at 511
                             └────────────────────────────┘
```

This is a first cut. Every block is a schematic with estimated wire loads, nothing is drawn yet, and the
controller has its sampler in manual mode only (the tuner comes later).

## Results

All figures come from the schematic (none from an extracted layout or the model). Each names the run
that made it, with its corner and mismatch sample. CI stands for `signoff run signoff/auroraring.toml` as
`.ci/run` calls it, on a clean clone. A figure that misses its limit is listed in
signoff/pending with its reason.

| Figure | Limit | Result | Source | Run |
|---|---|---|---|---|
| COUNT minus ring cycles, tt, two configurations per sample | 0 | no figure: the bench stops on its same-draws check (element delays 1.3 ps to 3.3 ps off the prediction, 0.5 ps allowed); read from the same waveforms with the check lifted, 0 in the three races that finished (37, 46 and 51 cycles) | schematic | CI, sample bench, tt, mismatch samples 1 and 2 |
| Shorter and longer race, tt | 30 to 100 cycles | 37 and 46 (sample 1 short, sample 2 short), 51 (sample 2 long), read as above | schematic | as above |
| Overhead, tt | 30 ns or less | 25.5 ns measured, 26.8 ns built from settling, one CLK period and capture to START, read as above | schematic | as above |
| Counter settling, 255 to 256 | 3.2 ns budget at ss_hot | 1.51 ns (tt, sample 1), 2.42 ns (ss_hot, sample 2) | schematic | sample bench, printed beside the figures (tt in CI, ss_hot by `signoff sim signoff/auroraring.toml sample --corner ss_hot`) |
| Ring node frequency, all-zero configuration | 500 MHz or more | 389.3 MHz (tt), 223.4 MHz (ss_cold), 237.5 MHz (ss_hot), 611.9 MHz (ff_cold), 584.0 MHz (ff_hot); unmet at tt, ss_cold and ss_hot | schematic | CI, race bench, nominal devices, every corner |
| Ring node frequency, tuned configuration | 500 MHz or more | 389.3 MHz (tt), 223.4 MHz (ss_cold); unmet as above, on a stand-in configuration | schematic | CI, race bench, as above |
| Injection skew | 5 ps or less | 3.87 ps worst (ss_cold, sample 15); worst per corner 1.92 ps (tt), 3.87 ps (ss_cold), 3.20 ps (ss_hot), 1.14 ps (ff_cold), 1.09 ps (ff_hot) | schematic | CI, skew bench, 30 mismatch samples (seeds 1 to 30) at every corner |
| Supply current while racing, tt | 1 mA or less | 502.7 uA | schematic | CI, current bench, tt, nominal devices |
| Outputs unknown after reset | 0 | 0 | Icarus | CI, logic bench (reset test) |
| Stage delay, ss_hot (R1) | 95 ps budget | 243.0 ps rise, 261.8 ps fall; unmet | schematic | `signoff sim signoff/auroraring.toml stage --corner ss_hot` |
| Shortest tap phase counted (R3) | 146 ps (ss_hot) and 54 ps (ff_cold) budget | 181.7 ps high, 176.1 ps low (ss_hot); 70.7 ps high, 68.3 ps low (ff_cold); unmet, but every pulse that a ring stage passes is counted | schematic | `signoff sim signoff/auroraring.toml pulse --corner ss_hot,ff_cold` |
| CPU time of one sample run, ss_hot (R12) | 6 min budget | over 42 min for the 60-cycle final run alone (stopped unfinished); unmet | schematic | `signoff sim signoff/auroraring.toml sample --corner ss_hot`, mismatch sample 1 |

COUNT is not yet signed off at tt: the sample bench's same-draws check fails, so the row
count_exact_typical is open (see the design notes). The model, tuner, layout and controller flow are not built yet, so their rows (model frequency
agreement, throughput, tuning yield, logic bench, flow) are open. The ring frequency rows are open because
the steered stage is 2.6 times slower than its budget at ss_hot (see the design review, R1). CI runs the
sample bench at tt only, because one whole-circuit sample takes over an hour of CPU, so the COUNT,
race-length and overhead rows at the other corners are open as well. signoff/pending lists each of them
with its reason.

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

Other targets: `make test` (RTL tests in Icarus and the Python tests), `make stage` (one-stage bench at
ss_hot), `make pulse` (pulse-width sweep of tap buffer and counter at ss_hot and ff_cold), `make corners`
(every bench at every corner, longer than CI allows).

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block: stage, injector, tap buffer, core, TSPC, counter, synchronizer, controller wrapper, top level |
| rtl/ | controller and sampler in SystemVerilog, and the d_cosim wrapper |
| benches/ | ngspice decks of the race, skew, supply current, stage and pulse benches |
| auroraring/ | waveform measurements, the sample bench and the logic bench driver |
| tests/ | Python tests, Icarus tests (tests/rtl) and the project's own test inputs (tests/cases) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review and design notes |
