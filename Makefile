PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := ota cmfb refsw3 cdac_array lsbrst fbsw
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
SEED ?= 7

.PHONY: all build netlist sim trim settle test layout
all: build

build: netlist cosim model build/logic/hebsplit_trim.vvp build/extracted/cdac_array.spice

# PREREQUISITES
# A missing tool, kit or flow is named before anything runs. Python packages are installed only
# where the import fails.
SIM_TOOLS := ngspice xschem iverilog vvp magic netgen signoff
TEST_TOOLS := $(SIM_TOOLS) yosys openroad klayout
.PHONY: kit sim-prerequisites test-prerequisites matplotlib
kit:
	@[ -f "$(XSCHEMRC)" ] || { echo "missing kit: no sky130A under PDK_ROOT=$(PDK_ROOT) (set PDK_ROOT)" >&2; exit 1; }

define require_tools
	@missing=""; for tool in $(1); do command -v $$tool >/dev/null || missing="$$missing $$tool"; done; \
	[ -z "$$missing" ] || { echo "missing tools:$$missing (README, Running it)" >&2; exit 1; }
endef

define require_python
	@for package in $(1); do python3 -c "import $$package" 2>/dev/null || { \
	echo "installing $$package"; python3 -m pip install --quiet --disable-pip-version-check $$package; } || exit 1; done
endef

sim-prerequisites: kit
	$(call require_tools,$(SIM_TOOLS))
	$(call require_python,numpy)

test-prerequisites: sim-prerequisites
	$(call require_tools,$(TEST_TOOLS))
	$(call require_python,pytest)
	@[ -f "$(FLOW_HOME)/Makefile" ] || { echo "missing flow: FLOW_HOME must name the OpenROAD flow scripts' flow folder" >&2; exit 1; }

matplotlib:
	$(call require_python,matplotlib)

# signoff keeps a bench's output in its log until the run ends, so the log is followed while it
# runs: the bench's stage lines (each ngspice run with its CPU time) and its figures
define follow
	@rm -rf $(3)
	@signoff sim signoff/hebsplit.toml $(1) --corner $(2) --out $(3) & run=$$!; \
	log=$(3)/spec/$(1)/$(2)/command.log; \
	while kill -0 $$run 2>/dev/null && [ ! -f $$log ]; do sleep 1; done; \
	if [ -f $$log ]; then tail -n +1 -f --pid=$$run $$log & fi; \
	wait $$run
endef

netlist: $(NETLISTS)

# USER TARGETS
sim: sim-prerequisites build
	@echo "cancel bench at $(CORNER): block run, compression run, replica transient, tone reference"
	$(call follow,cancel,$(CORNER),build/sim/cancel_$(CORNER))

trim: sim-prerequisites build
	python3 benches/trim.py --seed $(SEED) --out trim_seed$(SEED).hex

# The trim's own checks (design notes, Production trim): the array without mismatch, and the same
# with 100 ps on the LSB bank's drivers (tests/cases/lsb_skew.patch, applied to a copy in
# build/skew). `make -j2 trim-skew` runs both at once; each is about 40 CPU minutes.
.PHONY: trim-nominal trim-skew
trim-nominal: trim_nominal.hex

trim_nominal.hex: sim-prerequisites build
	python3 benches/trim.py --nominal --out $@

trim_skew.hex: sim-prerequisites build
	rm -rf build/skew && mkdir -p build/skew
	git ls-files -z | xargs -0 tar -cf - | tar -C build/skew -xf -
	cd build/skew && patch -p1 < tests/cases/lsb_skew.patch && $(MAKE) build && python3 benches/trim.py --nominal --out ../../$@

trim-skew: trim_nominal.hex trim_skew.hex
	python3 benches/trim.py compare trim_nominal.hex trim_skew.hex

settle: sim-prerequisites build
	$(call follow,settle,$(CORNER),build/sim/settle_$(CORNER))

# The model's DNL and INL over 200 mismatch draws at tt, every code, before and after the trim rule,
# with its plot for the docs (doc/model_inl.png). The block runs take most of its 9 CPU minutes.
.PHONY: model-inl model-inl-offsets
model-inl: sim-prerequisites matplotlib build
	python3 benches/model_inl.py --standalone --curves build/model_inl/curves.txt
	python3 benches/plot_model_inl.py build/model_inl/curves.txt doc/model_inl.png

# Review case R5: the same sweep with LSBN's total offset by -1 to +1%, and with the bridge at +3 and -3 sigma
model-inl-offsets: sim-prerequisites build
	python3 benches/model_inl.py --standalone --offsets

# THE DATASHEET'S CURVES
# Loop gain at every corner, the 128-LSB step and the cancellation spectrum at tt, each from its
# bench's own run folder under build/plots, then the model's DNL and INL and the layout. The cancel
# run takes 25 to 29 of the 40 CPU minutes, and `make -j2 plots` runs it beside the others.
PLOTS := build/plots
.PHONY: plots plots-loop plots-settle plots-cancel
plots-loop: build
	set -e; for corner in tt ss ff; do \
		signoff sim signoff/hebsplit.toml loop --corner $$corner --out $(PLOTS)/loop_$$corner; done

plots-settle: build
	signoff sim signoff/hebsplit.toml settle --corner tt --out $(PLOTS)/settle_tt

plots-cancel: build
	signoff sim signoff/hebsplit.toml cancel --corner tt --out $(PLOTS)/cancel_tt

plots: matplotlib plots-cancel plots-loop plots-settle model-inl layout
	python3 benches/plots.py $(PLOTS) doc

# The capacitor array: draw it (Magic, with its DRC), then LVS against the xschem netlist and
# extraction of capacitance (signoff extract), and the PNG of the layout for the docs.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
build/layout/cdac_array.gds: layout/cdac_array.tcl
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null

build/extracted/cdac_array.spice: build/layout/cdac_array.gds build/netlist/cdac_array.spice
	signoff extract signoff/cdac_array.toml cdac_array

layout: build/extracted/cdac_array.spice
	$${PYTHON_EXE:-python3} layout/plot_layout.py build/layout/cdac_array.gds doc/cdac_array_layout.png

# signoff's verdict gates; a pending row is printed, not hidden. The measurements' own tests run
# first, since they take a minute and the configurations most of an hour. The array's and the
# crossings' configurations, about ten minutes of a few cores, run beside the macro's, and their
# logs are printed after it.
SIDE_CONFIGS := $(filter-out signoff/hebsplit.toml,$(CONFIGS))
test: test-prerequisites build
	python3 -m pytest -q tests
	@mkdir -p build/test; pids=""; \
	for config in $(SIDE_CONFIGS); do \
	  signoff run $$config > build/test/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; signoff run signoff/hebsplit.toml || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(SIDE_CONFIGS); do cat build/test/$$(basename $$config .toml).log; done; \
	exit $$status
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# top_is_subckt keeps the leaf's own .subckt header, so the netlist also serves hand runs
build/netlist/%.spice: xschem/%.sch xschem/%.sym | kit
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/netlist $<

# LOGIC COSIMULATION AND MODEL
.PHONY: cosim model
cosim: build/logic/hebsplit_ctrl.vvp
model: build/model/hebsplit_model.vvp

# spice/logic.spice loads this image through d_cosim
build/logic/hebsplit_ctrl.vvp: rtl/hebsplit_ctrl.sv rtl/hebsplit_ctrl_cosim.sv
	@mkdir -p build/logic
	iverilog -g2012 -o $@ $^

build/model/hebsplit_model.vvp: model/hebsplit_model.sv
	@mkdir -p build/model
	iverilog -g2012 -o $@ $<

# the controller's testbench and reset test, failing on any mismatch or unknown bit
.PHONY: logic
logic:
	python3 benches/logic.py --check

# the trim bench's shell loads its words from a file mid-run
build/logic/hebsplit_trim.vvp: rtl/hebsplit_ctrl.sv benches/trim_loader.sv
	@mkdir -p build/logic
	iverilog -g2012 -s hebsplit_ctrl_trim -o $@ $^

# LOGIC FLOW
# The stock ORFS flow of hebsplit_ctrl into build/flow, about 4 minutes on 2 cores; it rewrites
# flow/launch_delays.txt, which the transients read
.PHONY: flow
flow:
	python3 benches/flow.py --write
