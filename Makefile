CONFIG := signoff/beiquad.toml
DESIGN := benches/design.toml
CORNER ?= tt
BLOCKS := ring sampler rx bias phase_buf strongarm quad_det div8
ROWS := endbands sampler_stress

PYTHON_EXE ?= python3

MODELS := $(patsubst model/%.va,build/model/%.osdi,$(wildcard model/*.va))

.PHONY: ring-startup all deps cosim model layout extracted layout-plot model-bench test logic logic-faults sta loop loop-open loop-behavioural blocks $(BLOCKS) $(ROWS) signoff plots clean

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

# the extracted ring with its fingers merged, the netlist every bench simulates
build/merged/ring_core.spice: build/layout/ring_core.gds layout/merge_fingers.py
	signoff extract signoff/ring_core.toml ring_core -D merged=
	@mkdir -p build/merged
	python3 layout/merge_fingers.py build/extracted/ring_core.spice $@

extracted: build/merged/ring_core.spice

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

# each slip of tests/faults/logic_*.patch on a copy of the logic, which the bench must catch
logic-faults:
	python3 benches/logic_faults.py

# pre-layout setup slack of rtl/ at ss_100C_1v60, 175 MHz and a 5 % derate
sta:
	sh flow/sta.sh

# the loop at one corner: closed on transistors at tt, the settling run and reference cycles elsewhere
loop: deps cosim model extracted
	signoff sim $(CONFIG) loop --corner $(CORNER)

# band, centre and sampler phase index only, without the closed loop
loop-open: deps extracted
	BEIQUAD_LOOP_OPEN_ONLY=1 signoff sim $(CONFIG) loop --corner $(CORNER)

loop-behavioural: cosim
	ngspice -b benches/loop_behavioural.sp

$(ROWS): extracted
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# the model bench: block runs at the corner, the fit, then the model's start-up, tracking and ramps
model-bench: deps cosim model extracted
	signoff sim $(CONFIG) model --corner $(CORNER)

# block benches that feed no row
$(BLOCKS):
	signoff sim $(DESIGN) $@ --corner $(CORNER)

blocks: $(BLOCKS)

# the ring from rest at every band and DAC 0, 32 and 63, at the corner's temperature, -40 and 125 C
ring-startup: extracted
	signoff sim $(DESIGN) ring_startup --corner $(CORNER)

signoff: deps cosim model extracted
	signoff run $(CONFIG)

plots: deps
	python3 doc/plots/make_plots.py

clean:
	rm -rf build
