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

All figures come from the schematic (none from an extracted layout or the model). Each names the command
that made it, with its corner and mismatch sample. A figure that misses its limit is listed in
signoff/pending with its reason.

RESULTS_TABLE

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
