CONFIG := signoff/auroraring.toml
CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot
JOBS ?= 8
PYTHON ?= python3

RTL := $(wildcard rtl/*.sv)
COSIM := build/rtl/auroraring_cosim.vvp

.PHONY: all rtl test typ corners stage floor pulse signoff clean

all: rtl

rtl: $(COSIM)

$(COSIM): $(RTL) tests/rtl/build.sh
	bash tests/rtl/build.sh

test: rtl
	$(PYTHON) -m pytest -q tests

# whole circuit at typical, schematic
typ: rtl
	signoff sim $(CONFIG) sample current --corner tt -j $(JOBS)

corners: rtl
	signoff sim $(CONFIG) race skew sample current --corner $(CORNERS) -j $(JOBS)

# stage and floor benches run outside CI, from a configuration of their own
BENCHES := build/benches.toml

$(BENCHES): $(CONFIG)
	mkdir -p build
	sed -n '/^\[\[bench\]\]/q;p' $(CONFIG) > $@
	printf '[[bench]]\nname = "stage"\ndeck = "benches/stage.sp"\n\n[[bench]]\nname = "floor"\ndeck = "benches/floor.sp"\n' >> $@

stage: $(BENCHES)
	signoff sim $(BENCHES) stage --corner tt,ss_cold,ss_hot -j $(JOBS)

floor: $(BENCHES)
	signoff sim $(BENCHES) floor --corner tt,ss_cold,ss_hot -j $(JOBS)

pulse:
	signoff sim $(CONFIG) pulse --corner ss_hot,ff_cold

signoff: rtl
	signoff run $(CONFIG) -j $(JOBS)

clean:
	rm -rf build spec
