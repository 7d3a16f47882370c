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

# the drawn blocks, each with its own sign-off configuration signoff/BLOCK.toml
BLOCKS := core gstring dec6 comp

# draw the blocks and measure their two kit rules, run the extractors' tests, then every
# configuration in signoff/: the four drawn blocks' at once (each in its own build folder, its
# output printed whole after all four end, a block's exit status kept), then velt's; the output
# ends with each configuration's exit status and verdict line, and every failed item not open
test: deps rules ctrl-netlist model
	$(PYTHON) -m pytest -q tests
	status=0; mkdir -p build/test; rm -f build/test/*.log build/test/*.status; \
	for block in $(BLOCKS); do \
	  ( $(SIGNOFF) run signoff/$$block.toml > build/test/$$block.log 2>&1; \
	    echo $$? > build/test/$$block.status ) & \
	done; wait; \
	for block in $(BLOCKS); do \
	  cat build/test/$$block.log; \
	  [ "$$(cat build/test/$$block.status)" = 0 ] || status=1; \
	done; \
	{ $(SIGNOFF) run $(CONFIG) 2>&1; echo $$? > build/test/velt.status; } | tee build/test/velt.log; \
	[ "$$(cat build/test/velt.status)" = 0 ] || status=1; \
	echo "== signoff/pending: what is not met or not built"; cat signoff/pending; \
	echo "== each configuration's exit status and last line"; \
	for name in $(BLOCKS) velt; do \
	  echo "$$name: exit $$(cat build/test/$$name.status), $$(tail -n 1 build/test/$$name.log)"; \
	  grep -E '^ +(error|fail) ' build/test/$$name.log | grep -v '\[open: ' || true; \
	done; \
	exit $$status

# the drawn blocks: layout/BLOCK.py draws build/layout/BLOCK.gds; signoff's DRC, LVS and
# extraction of each (signoff/BLOCK.toml)
.PHONY: layout drc lvs pex rules layout-png $(addprefix layout-,$(BLOCKS))
layout: $(addprefix layout-,$(BLOCKS))

$(addprefix layout-,$(BLOCKS)): layout-%:
	$(PYTHON) layout/$*.py build/layout/$*.gds

drc: layout
	for block in $(BLOCKS); do $(SIGNOFF) run signoff/$$block.toml --only drc || exit 1; done

lvs: layout
	for block in $(BLOCKS); do $(SIGNOFF) run signoff/$$block.toml --only lvs || exit 1; done

pex: layout
	for block in $(BLOCKS); do $(SIGNOFF) extract signoff/$$block.toml $$block || exit 1; done

# the project's own measure of two kit rules (LU.b, wide-metal spacing); fails on any violation
rules: layout
	for block in $(BLOCKS); do \
	  $(PYTHON) scripts/rules.py build/layout/$$block.gds --top $$block --gate || exit 1; done

layout-png: layout
	$(PYTHON) layout/plot.py build/layout/core.gds doc/core.png
	$(PYTHON) layout/plot.py build/layout/gstring.gds doc/gstring.png "64 R1 units between two dummies, taps down to the bottom edge at 6 um"
	$(PYTHON) layout/plot.py build/layout/dec6.gds doc/dec6.png "in0..in63 along the top, out at the bottom"
	$(PYTHON) layout/plot.py build/layout/comp.gds doc/comp.png "the replica array with its dummy ring, the amplifier and mirrors beside it"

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

# the model's INL p99 against a linear gradient of the global string (bench inlgradient, 0 to
# 0.8 % end to end) at typ on two mismatch samples, outside CI: doc/gradient.json, which the
# datasheet reads
.PHONY: gradient
GRADIENT_RUN ?= build/signoff/velt.gradient
# the model card at typ, nominal, with the buffer's noise in both modes (modelmatch and inl fit
# everything else at every corner); written to build/signoff/velt.sim.params/
.PHONY: params
params: deps layout model
	$(SIGNOFF) sim $(CONFIG) params --corner typ

gradient: deps layout model
	$(SIGNOFF) sim $(CONFIG) inlgradient --corner typ --samples 2 -j 2 --out $(GRADIENT_RUN)
	$(PYTHON) scripts/gradient.py --run-dir $(GRADIENT_RUN) --out doc/gradient.json
