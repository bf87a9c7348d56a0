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

RESULTS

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
| auroraring/ | waveform measurements, the sample, model, logic and flow benches, the ring node wiring, the jitter estimate, the model dies, and the entropy and NIST tests |
| tests/ | Python tests, Icarus and Verilator benches (tests/rtl) and the project's own test inputs (tests/cases) |
| signoff/ | the sign-off configurations of the IP and of the core alone, the locked limits and the pending list |
| doc/ | datasheet, design review, design notes, plots and their generator |
