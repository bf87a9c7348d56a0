CONFIG := signoff/auroraring.toml
CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot
JOBS ?= 8
PYTHON ?= python3

RTL := $(wildcard rtl/*.sv)
COSIM := build/rtl/auroraring_cosim.vvp

.PHONY: all rtl test typ corners gds core stage floor pulse synchronizer crossings runt rules model tune tuned flow datasheet signoff clean

all: rtl

rtl: $(COSIM)

$(COSIM): $(RTL) tests/rtl/build.sh
	bash tests/rtl/build.sh

test:
	bash tests/rtl/build.sh smoke
	$(PYTHON) -m pytest -q tests

# whole circuit at typical, schematic
typ: rtl
	signoff sim $(CONFIG) sample current --corner tt -j $(JOBS) --out build/typ

corners: rtl
	signoff sim $(CONFIG) race sample current saturate pulse pulsesweep --corner $(CORNERS) -j $(JOBS) --out build/corners

# drawn core: layout, DRC, LVS, extraction and the skew row
CORE_GDS := build/gds/auroraring_core.gds

gds:
	$(PYTHON) layout/auroraring_core.py

core: gds
	signoff run signoff/core.toml -j 2

# benches outside CI, from a configuration that adds them and the crossing corners to the sign-off one
DESIGN := benches/design.toml

stage:
	signoff sim $(DESIGN) stage --corner tt,ss_cold,ss_hot -j $(JOBS) --out build/stage

floor:
	signoff sim $(DESIGN) floor --corner tt,ss_cold,ss_hot -j $(JOBS) --out build/floor

# fast devices with worst-case passives, slow with best-case, and fast and hot at the low supply
CROSSED := skew race saturate pulse stage

crossings:
	signoff sim $(DESIGN) $(CROSSED) --corner ff_wcs,ss_bcs --samples 30 -j $(JOBS) --out build/crossings
	signoff sim $(DESIGN) $(CROSSED) --corner ff_hot --at vdd=1.08 --samples 30 -j $(JOBS) --out build/crossings_low

pulse:
	signoff sim $(CONFIG) pulse --corner ss_hot,ff_cold --at sweep=1 --out build/pulse

# ripple delays into the synchronizer, its transfer, and the flop's metastability
synchronizer:
	$(PYTHON) benches/synchronizer.py ripple tt ss_cold
	$(PYTHON) benches/synchronizer.py timing ss_cold ss_hot
	$(PYTHON) benches/synchronizer.py metastability tt ss_cold

# runt thresholds of stage 5 and of the tap buffer and counter, at every corner and for both phases
runt:
	$(PYTHON) benches/runt.py tt ss_cold ss_hot ff_cold ff_hot -j 2 --out build/runt

# LU.b and the wide-line spacing rules, measured on the drawn core
rules: gds
	$(PYTHON) layout/rules.py $(CORE_GDS) auroraring_core

# real-number model fitted per corner, each with the tuner around it on mismatch samples at ss_cold
model: rtl gds
	signoff sim $(CONFIG) model --corner $(CORNERS) -j $(JOBS) --out build/model
	signoff sim $(CONFIG) model --corner ss_cold --samples 2 -j $(JOBS) --out build/model_samples

# tuning yield over DIES model dies at one corner; the misses are listed by die in the run's log
DIES ?= 100
CORNER ?= ss_cold
tune: rtl gds
	DIES=$(DIES) signoff sim $(CONFIG) model --corner $(CORNER) --samples 2 -j $(JOBS) --out build/tune
	grep -h "^# tuning" build/tune/spec/model/*/command.log

# the race bench's tuned configurations: the tuner's pick for the model bench's own die at ss_cold on each
# mismatch sample, written to tests/cases/race_tuned.txt with the core's draws in that run
tuned: rtl gds
	-signoff sim $(CONFIG) model --corner ss_cold --samples 2 -j $(JOBS) --out build/tuned
	$(PYTHON) -m auroraring.picks build/tuned/spec/model tests/cases/race_tuned.txt

# the controller through the stock OpenROAD flow
flow:
	signoff sim $(CONFIG) flow --out build/flow_bench

# plots of the datasheet from the last sign-off run
datasheet:
	$(PYTHON) doc/plots.py build/signoff/auroraring
	$(PYTHON) layout/plot_core.py $(CORE_GDS) doc/auroraring_core.png

signoff: rtl
	signoff run $(CONFIG) -j $(JOBS)

clean:
	rm -rf build spec
