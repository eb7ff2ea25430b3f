PYTHON := build/venv/bin/python
CONFIG := signoff/txpll.toml
CORNER ?= typ
LOOP_RUN = build/signoff/txpll.sim.loop/spec/loop/$(CORNER)
VCO_RUN = build/signoff/txpll.sim.vco/spec/vco/$(CORNER)

.PHONY: all setup tools unit test loop vco pfdcp outbuf plots bringup clean

all: loop

setup: $(PYTHON)

$(PYTHON): requirements.txt
	python3 -m venv build/venv
	build/venv/bin/pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

tools:
	@for tool in ngspice signoff; do command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done
	@test -d "$$PDK_ROOT/ihp-sg13g2" || { echo "missing kit: PDK_ROOT/ihp-sg13g2"; exit 1; }

unit: setup
	$(PYTHON) -m pytest -q tests

test: setup tools unit
	signoff run $(CONFIG)

loop: setup tools
	signoff sim $(CONFIG) loop --corner $(CORNER)
	$(PYTHON) scripts/plot_lock.py $(LOOP_RUN) doc/plots/lock_transient.png

vco: setup tools
	signoff sim $(CONFIG) vco --corner $(CORNER)

plots: vco
	$(PYTHON) scripts/plot_tuning.py $(VCO_RUN) doc/plots/tuning_curves.png

pfdcp outbuf: setup tools
	signoff sim $(CONFIG) $@ --corner $(CORNER)

bringup: setup tools
	$(PYTHON) benches/bringup.py build/bringup

clean:
	rm -rf build/signoff build/bringup
