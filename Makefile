# velt
SIGNOFF ?= signoff
CONFIG := signoff/velt.toml
PYTHON ?= python3

.PHONY: deps tables tran noise test

deps:
	$(PYTHON) -m pip install -q -r requirements.txt

tables:
	$(PYTHON) scripts/tables.py

tran: deps layout ctrl-netlist
	$(SIGNOFF) sim $(CONFIG) staircase --corner typ
	$(PYTHON) scripts/plot.py staircase build/signoff/velt.sim.staircase/spec/staircase/typ doc/staircase.png

noise: deps layout
	$(SIGNOFF) sim $(CONFIG) noisecurve --corner typ
	$(PYTHON) scripts/plot.py noisecurve build/signoff/velt.sim.noisecurve/spec/noisecurve/typ doc/noise.png

# draw the core and measure its two kit rules, run the extractors' tests, then every
# configuration in signoff/
test: deps rules ctrl-netlist model
	$(PYTHON) -m pytest -q tests
	status=0; \
	$(SIGNOFF) run signoff/core.toml || status=1; \
	$(SIGNOFF) run $(CONFIG) || status=1; \
	echo "== signoff/pending: what is not met or not built"; cat signoff/pending; \
	exit $$status

# the drawn core: layout, its checks and its extraction (signoff/core.toml)
.PHONY: layout drc lvs pex rules layout-png
layout:
	$(PYTHON) layout/core.py build/layout/core.gds
	$(PYTHON) layout/comp.py build/layout/comp.gds

drc: layout
	$(SIGNOFF) run signoff/core.toml --only drc

lvs: layout
	$(SIGNOFF) run signoff/core.toml --only lvs

pex: layout
	$(SIGNOFF) extract signoff/core.toml core

# the project's own measure of two kit rules (LU.b, wide-metal spacing); fails on any violation
rules: layout
	$(PYTHON) scripts/rules.py build/layout/core.gds --top core --gate
	$(PYTHON) scripts/rules.py build/layout/comp.gds --top comp --gate

layout-png: layout
	$(PYTHON) layout/plot.py build/layout/core.gds doc/core.png

# each block's shortest bench at the four crossings of process, supply and temperature that the
# corners leave out, outside CI (doc/crossings.md)
.PHONY: crossings
crossings:
	$(PYTHON) scripts/crossings.py

# the datasheet from the last whole sign-off run: RUN= its folder, RUN_NAME= the words that name
# it (needed while report.json records no commit), DATASHEET_FLAGS= more options of the script
.PHONY: datasheet
RUN ?= build/signoff/velt
datasheet:
	$(PYTHON) scripts/datasheet.py --run-dir $(RUN) $(if $(RUN_NAME),--run "$(RUN_NAME)") $(DATASHEET_FLAGS)

# the logic: velt_ctrl's Icarus bench, its OpenROAD flow (command benches ctrl and flow), and
# its synthesised netlist for the whole-IP benches (the flow's synthesis alone, then SPICE)
.PHONY: ctrl flow ctrl-netlist
ctrl:
	$(SIGNOFF) sim $(CONFIG) ctrl

flow:
	$(SIGNOFF) sim $(CONFIG) flow

ctrl-netlist:
	$(PYTHON) flow/flow.py --dir build/ctrl/synth --synth-only build/ctrl/velt_ctrl.v
	$(PYTHON) scripts/ctrl_netlist.py build/ctrl/velt_ctrl.v build/ctrl/velt_ctrl.spice

# the Verilog-A model (OpenVAF), and the INL over 200 seeds on it at typ (signoff/velt.toml inl)
.PHONY: model inl
model:
	mkdir -p build/model
	openvaf model/velt.va -o build/model/velt.osdi

inl: deps layout model
	$(SIGNOFF) sim $(CONFIG) inl --corner typ --samples 2
