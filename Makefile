# arkrf-primitives.  Each target runs alone; `make test` is what CI runs.
#   make layout   draw every primitive instance in Magic (one process a cell, in parallel)
#   make check    the project's own checks on the drawn cells (lone guard rings)
#   make pytest   the unit and Magic tests (the LNA's netlists made first: its bench tests run them;
#                 the allowance's tests read the primitives' signoff run, `make signoff` first)
#   make signoff  signoff run on every configuration, then the open items
#   make test     layout, check, signoff, twotone-levels, pytest, cancel
#   make twotone-levels  the twotone bench's upper level at least 10 dB under every P1dB the
#                 last `signoff run signoff/lna.toml` measured (its values.csv)
#   make linearity  IIP3 beside IP1dB at the 15 points and P1dB over the mismatch samples, from
#                 the last `make signoff`; writes docs/studies/linearity.md
#   make startup-study  the startup bench at the 15 points with and without the reference's
#                 start-up devices; writes docs/studies/startup.md
#   make ft       fT of every transistor instance at tt, 27 C, extracted (signoff sim)
#   make benches  rewrite the ft decks from their template (arkrf/benches.py)
#   make timing   time our generator against the kit's on the 700 um device
#   make measure-cases  the measurement code's hand cases, each figure beside its hand value
#   make tmin     the T_min study: fT of nfet_01v8 against current density (tt, ss, ff at
#                 -40, 27, 85 C) and the extracted fT of the last signoff run (run `make signoff`
#                 first); writes docs/studies/tmin.md and tmin.svg
#   make sizing   size the LNA's core from device data, predict the 15 points, write
#                 docs/studies/cancellation.md
#   make sizing-check  the sizing's predictions beside the second simulation of the sized core
#   make schematic  rewrite the LNA's xschem sheets from the sizing (arkrf/lna/schematic.py)
#   make netlist  netlist the LNA and its benches with xschem into build/xschem ($HOME/.xschem
#                 made first)
#   make bias-study  the LNA's bias study from its last signoff run (run `make signoff` first);
#                 writes docs/studies/bias.md
#   make cancel   the project's own cancel check: M1's noise cancels at the 15 points on the
#                 schematic (the noise bench and its disabled run; arkrf/lna/cancel.py)
#   make noise-study  the noise study from the LNA's last signoff run (run `make signoff`
#                 first): the 15 points' NF and shares beside the budget, the cancel check's
#                 figures, the planted m2_half_width; writes docs/studies/noise.md
#   make settling the settling study: OUT's mean after a step of the tone's level at the 15
#                 points, whose time constant sets the p1db bench's counts; writes
#                 docs/studies/settling.md
#   make allowance  L(1 GHz) and L(1.7 GHz), extraction's gain loss, from bench-only capacitors
#   make accuracy the transient benches' integration accuracy: each figure against ngspice's
#                 tolerance and largest step, the P1dB read against a 0.5 dB reference, the
#                 gate feeds' drop against the figure; writes docs/studies/accuracy.md
#   make gatefeed-probe  the p1db bench at tt 27 C and its gate-feed drop check: GATEFEED
#                 PASS, FAIL or ERROR (the planted loose tolerance's command in signoff/lna.toml)

# The Python the project runs: a virtual environment of its own (.venv), made from the python3
# on PATH and filled from the project's extras (numpy, pytest, klayout) by `make venv`, which
# every target that runs Python makes first; a system Python refuses pip installs of its own.
# Its bin/ leads PATH, so the benches' posts (`python3 -m arkrf.measure ...`) run in it too.
BASE_PYTHON := $(shell command -v python3)
VENV := $(CURDIR)/.venv
PYTHON := $(VENV)/bin/python
export PATH := $(VENV)/bin:$(PATH)
JOBS ?= $(shell nproc)
CONFIGS := signoff/primitives.toml signoff/lna.toml
export PYTHONPATH := $(CURDIR)

# the LNA's benches (xschem/benches/), one a measurement; noise_cgonly is the noise bench's
# disabled run, which only the cancel check runs
BENCHES := sp noise p1db twotone settle startup loop noise_cgonly
FT_CELLS := $(patsubst benches/ft_%.sp,%,$(wildcard benches/ft_*.sp))

.PHONY: all venv layout check pytest signoff test ft benches timing measure-cases tmin sizing \
	sizing-check schematic netlist bias-study cancel settling noise-study twotone-levels \
	startup-study linearity accuracy gatefeed-probe clean

all: layout signoff

venv: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	@test -n "$(BASE_PYTHON)" || { echo "make venv: no python3 on PATH" >&2; exit 1; }
	$(BASE_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check ".[test]"
	touch $@

layout: venv
	$(PYTHON) -m arkrf.build --jobs $(JOBS)

# signoff's LVS refuses a cell with no device, so the lone rings are traced here (metal only)
check: layout
	$(PYTHON) -m arkrf.checks.ring build/gds/ring_p.gds ring_p --kind p
	$(PYTHON) -m arkrf.checks.ring build/gds/ring_n.gds ring_n --kind n

pytest: venv netlist
	$(PYTHON) -m pytest -q

netlist: venv
	@mkdir -p "$$HOME/.xschem" build/xschem
	$(PYTHON) -m arkrf.xschem netlist xschem/lna.sch build/xschem --subckt
	@for b in $(BENCHES); do $(PYTHON) -m arkrf.xschem netlist xschem/benches/$$b.sch build/xschem \
	  || exit 1; done

schematic: venv
	$(PYTHON) -m arkrf.lna.schematic

bias-study: venv
	$(PYTHON) -m arkrf.lna.bias_study --jobs $(JOBS)

# prints each point's figures; the last line is CANCEL PASS, OPEN (every miss in
# signoff/pending) or FAIL
cancel: netlist
	$(PYTHON) -m arkrf.lna.cancel --jobs $(JOBS)

noise-study: venv
	$(PYTHON) -m arkrf.lna.noise_study --jobs $(JOBS)

settling: netlist
	$(PYTHON) -m arkrf.lna.settling --jobs $(JOBS)

allowance: netlist
	$(PYTHON) -m arkrf.lna.allowance --jobs $(JOBS)

accuracy: netlist
	$(PYTHON) -m arkrf.lna.accuracy --jobs $(JOBS)

gatefeed-probe: netlist
	$(PYTHON) -m arkrf.lna.transient probe tt_27

# Every verdict must be SIGNOFF PASS or SIGNOFF OPEN; the open items are printed either way.
signoff: layout netlist
	@status=0; \
	for c in $(CONFIGS); do \
	  signoff run $$c -j $(JOBS) | tee build/signoff-$$(basename $$c .toml).txt; \
	  tail -n 1 build/signoff-$$(basename $$c .toml).txt | grep -Eq '^SIGNOFF (PASS|OPEN)' || status=1; \
	done; \
	echo "== signoff/pending: open items =="; cat signoff/pending; \
	exit $$status

# the twotone post cannot read the p1db bench's figure of the same point: the distance of its
# levels under each P1dB is held here, after the run
twotone-levels: venv
	$(PYTHON) -m arkrf.lna.transient levels build/signoff/lna/spec/values.csv

linearity: venv
	$(PYTHON) -m arkrf.lna.linearity

startup-study: netlist
	$(PYTHON) -m arkrf.lna.startup_study --jobs $(JOBS)

test: layout check signoff twotone-levels pytest cancel

ft: layout
	@for c in $(FT_CELLS); do signoff sim $(CONFIGS) ft_$$c --corner tt | grep "^ft_$$c"; done \
	  | tee build/ft.txt

benches: venv
	$(PYTHON) -m arkrf.benches

timing: layout
	bash scripts/time_generators.sh

# the hand cases print `name = value (hand ...)`; a listed miss prints its figures too
measure-cases: venv
	@mkdir -p build
	@status=0; $(PYTHON) -m pytest -q -s tests/test_measure_sparams.py tests/test_measure_noise.py \
	  tests/test_measure_steps.py > build/measure-cases.txt || status=$$?; \
	sed -n 's/^[.x]*\(.* = .*\)/\1/p' build/measure-cases.txt; tail -n 1 build/measure-cases.txt; \
	exit $$status

tmin: venv
	$(PYTHON) -m arkrf.lna.tmin --jobs $(JOBS)

sizing: venv
	$(PYTHON) -m arkrf.lna.sizing --jobs $(JOBS) --doc

sizing-check: venv
	@$(PYTHON) -m pytest -q -s tests/test_sizing.py -k second_simulation | sed -n 's/^[.]*\(.* = .*\)/\1/p'

clean:
	rm -rf build .venv
