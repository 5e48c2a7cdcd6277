CONFIG := signoff/beiquad.toml
CORNER ?= tt
BLOCKS := ring endbands rx bias phase_buf strongarm sampler quad_det div8

.PHONY: all deps cosim test loop loop-behavioural blocks $(BLOCKS) signoff plots clean

all: cosim test

deps:
	python3 -m pip install -q --disable-pip-version-check -r requirements.txt

build/cosim/beiquad_cosim.so: benches/cosim/beiquad_cosim.v benches/cosim/build.sh $(wildcard rtl/*.sv)
	sh benches/cosim/build.sh

cosim: build/cosim/beiquad_cosim.so

test: deps
	python3 -m pytest -q tests

# closed loop on transistors at one corner (the main job)
loop: deps cosim
	signoff sim $(CONFIG) loop --corner $(CORNER)

loop-behavioural: cosim
	ngspice -b benches/loop_behavioural.sp

$(BLOCKS):
	signoff sim $(CONFIG) $@ --corner $(CORNER)

blocks: $(BLOCKS)

signoff: deps cosim
	signoff run $(CONFIG)

plots: deps
	python3 doc/plots/make_plots.py

clean:
	rm -rf build
