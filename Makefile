PYTHON := build/venv/bin/python
# the kit's pcells run in the klayout module, which $PYTHON_EXE has; otherwise the venv's
LAYOUT_PYTHON := $(if $(PYTHON_EXE),$(PYTHON_EXE),$(PYTHON))
CONFIG := signoff/txpll.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= typ
JOBS ?= 4
LOOP_RUN = build/signoff/txpll.sim.loop/spec/loop/$(CORNER)
MODEL_RUN = build/signoff/txpll.sim.model/spec/model/$(CORNER)
VCO_RUN = build/signoff/txpll.sim.vco/spec/vco/$(CORNER)

.PHONY: all setup tools unit layout extract test loop model splits vco pfdcp outbuf logic flow plots bringup crossings whole-loop power clean

all: loop

setup: $(PYTHON)

$(PYTHON): requirements.txt
	python3 -m venv build/venv
	build/venv/bin/pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

tools:
	@for tool in ngspice iverilog vvp tclsh yosys openroad signoff; do command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done
	@test -d "$$PDK_ROOT/ihp-sg13g2" || { echo "missing kit: PDK_ROOT/ihp-sg13g2"; exit 1; }

unit: setup
	$(PYTHON) -m pytest -q tests

layout:
	$(LAYOUT_PYTHON) layout/cdac_bank.py build/gds

# the benches of the whole loop simulate the bank as extracted, reduced by scripts/reduce_bank.py
extract: setup layout
	signoff extract signoff/cdac_bank.toml cdac_bank
	$(PYTHON) scripts/reduce_bank.py build/extracted/cdac_bank.spice build/extracted/cdac_bank_reduced.spice

# every configuration is run whole, and the first failure is reported after all have run
test: setup tools unit extract
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

loop: setup tools extract
	@status=0; signoff sim $(CONFIG) loop --corner $(CORNER) || status=$$?; \
	$(PYTHON) scripts/plot_lock.py $(LOOP_RUN) doc/plots/lock_transient.png || status=1; exit $$status

model: setup tools extract
	@status=0; signoff sim $(CONFIG) model --corner $(CORNER) || status=$$?; \
	$(PYTHON) scripts/plot_phase_noise.py $(MODEL_RUN) doc/plots/phase_noise.png || status=1; exit $$status

vco: setup tools extract
	signoff sim $(CONFIG) vco --corner $(CORNER)

plots: setup tools extract
	for corner in typ slow fast; do signoff sim $(CONFIG) vco --corner $$corner --out build/signoff/tuning/$$corner || exit 1; done
	$(PYTHON) scripts/plot_tuning.py $(foreach corner,typ slow fast,build/signoff/tuning/$(corner)/spec/vco/$(corner)) doc/plots/tuning_curves.png
	$(LAYOUT_PYTHON) scripts/plot_layout.py build/gds/cdac_bank.gds doc/plots/bank_layout.png

pfdcp outbuf splits: setup tools extract
	signoff sim $(CONFIG) $@ --corner $(CORNER)

logic: setup tools
	signoff sim $(CONFIG) logic --corner typ

flow:
	tclsh flow/flow.tcl build/flow

bringup: setup tools
	$(PYTHON) benches/bringup.py build/bringup

# each block's shortest bench once at the crossing corners of sweeps/, outside CI; a miss or a failed run stays in the table
crossings: setup tools extract
	@status=0; $(PYTHON) scripts/crossings.py -j $(JOBS) || status=$$?; \
	$(PYTHON) scripts/crossings_table.py || status=1; exit $$status

clean:
	rm -rf build/signoff build/bringup build/work

# the whole transistor deck for a microsecond at typical, outside CI
whole-loop: setup tools extract
	signoff sim sweeps/whole_loop.toml whole_loop --corner typ --out build/whole_loop

# the supply power of each block on transistors at typical, outside CI
power: setup tools extract
	signoff sim sweeps/whole_loop.toml power --corner typ --out build/power
