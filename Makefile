CONFIG := signoff/beiquad.toml
DESIGN := benches/design.toml
CORNER ?= tt
BLOCKS := ring sampler rx bias phase_buf strongarm quad_det div8
ROWS := endbands

PYTHON_EXE ?= python3

MODELS := $(patsubst model/%.va,build/model/%.osdi,$(wildcard model/*.va))

.PHONY: all deps cosim model layout layout-plot model-bench test logic loop loop-open loop-behavioural blocks $(BLOCKS) $(ROWS) signoff plots clean

all: cosim test

deps:
	python3 -m pip install -q --disable-pip-version-check -r requirements.txt

build/cosim/beiquad_cosim.so: benches/cosim/beiquad_cosim.v benches/cosim/build.sh $(wildcard rtl/*.sv)
	sh benches/cosim/build.sh

cosim: build/cosim/beiquad_cosim.so

# Verilog-A ring and trim path of the behavioural model
build/model/%.osdi: model/%.va
	@mkdir -p build/model
	openvaf $< -o $@

model: $(MODELS)

# the ring core's layout, drawn by its klayout.db script
build/layout/ring_core.gds: layout/ring_core.py spice/ring_core.sp
	$(PYTHON_EXE) layout/ring_core.py

layout: build/layout/ring_core.gds

layout-plot: layout
	$(PYTHON_EXE) doc/plots/draw_layout.py

# measurement code, then the logic bench in Verilator and Icarus
test: deps
	@status=0; python3 -m pytest -q tests || status=$$?; \
	if [ $$status -eq 5 ]; then echo "make test: pytest collected no tests" >&2; fi; \
	[ $$status -eq 0 ]
	python3 benches/logic.py --check

logic:
	python3 benches/logic.py --check

# the loop at one corner: closed on transistors at tt, the settling run and reference cycles elsewhere
loop: deps cosim model
	signoff sim $(CONFIG) loop --corner $(CORNER)

# band, centre and sampler phase index only, without the closed loop
loop-open: deps
	BEIQUAD_LOOP_OPEN_ONLY=1 signoff sim $(CONFIG) loop --corner $(CORNER)

loop-behavioural: cosim
	ngspice -b benches/loop_behavioural.sp

$(ROWS):
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# the model bench: block runs at the corner, the fit, then the model's start-up, tracking and ramps
model-bench: deps cosim model
	signoff sim $(CONFIG) model --corner $(CORNER)

# block benches that feed no row
$(BLOCKS):
	signoff sim $(DESIGN) $@ --corner $(CORNER)

blocks: $(BLOCKS)

signoff: deps cosim model
	signoff run $(CONFIG)

plots: deps
	python3 doc/plots/make_plots.py

clean:
	rm -rf build
