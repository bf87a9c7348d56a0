CONFIG := signoff/auroraring.toml
CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot
JOBS ?= 8
PYTHON ?= python3

RTL := $(wildcard rtl/*.sv)
COSIM := build/rtl/auroraring_cosim.vvp

.PHONY: all rtl test typ corners stage pulse signoff clean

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

stage:
	signoff sim $(CONFIG) stage --corner ss_hot

pulse:
	signoff sim $(CONFIG) pulse --corner ss_hot,ff_cold --at sweep=1

signoff: rtl
	signoff run $(CONFIG) -j $(JOBS)

clean:
	rm -rf build spec
