# sabagc receive lane
PYTHON ?= python3
SIGNOFF ?= signoff
STAMP := build/.requirements

.PHONY: lane model plant test unit signoff channel plots clean

# main job: the plant, the logic's training at 60 mVppd and the whole lane at the typical corner, figures and eye
LANE_RUN := build/signoff/lane.sim.lane/spec/lane/tt
lane: $(STAMP) build/gds/vga.gds
	rm -f $(LANE_RUN)/*.png
	$(SIGNOFF) sim signoff/lane.toml lane --corner tt
	cp $(LANE_RUN)/eye.png doc/plots/eye_tt.png
	cp $(LANE_RUN)/training.png doc/plots/training_tt.png

# the whole model at the typical corner, figures and the worst-case eye against phase
MODEL_RUN := build/signoff/lane.sim.model/spec/model/tt
model: $(STAMP) build/gds/vga.gds
	rm -f $(MODEL_RUN)/*.png
	$(SIGNOFF) sim signoff/lane.toml model --corner tt
	cp $(MODEL_RUN)/margin.png doc/plots/margin_tt.png

# The typical plant that the logic bench runs on, from the model's block runs at tt. The model's
# typical_plant row fails while the kept file differs from its fresh runs, and the bench stops
# while the file is missing, so its status is not what counts here: the file that it writes is.
plant: $(STAMP) build/gds/vga.gds
	rm -f $(MODEL_RUN)/plant.toml
	-$(SIGNOFF) sim signoff/lane.toml model --corner tt
	test -s $(MODEL_RUN)/plant.toml
	mkdir -p tests/cases
	cp $(MODEL_RUN)/plant.toml tests/cases/plant_tt.toml

# the logic trained on the typical plant, as signoff runs it
.PHONY: logic
logic: $(STAMP) build/gds/vga.gds
	$(SIGNOFF) sim signoff/lane.toml logic --corner tt

# the lane logic through the stock flow (FLOW_HOME), as signoff runs it
.PHONY: flow
flow: $(STAMP)
	$(SIGNOFF) sim signoff/lane.toml flow --corner tt

# unit tests and every sign-off configuration whole, side by side. Each writes its own log, which
# is printed once all have ended, and the target fails if any of them did.
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
test: $(STAMP) build/gds/vga.gds
	mkdir -p build/test
	status=0; \
	$(PYTHON) -m pytest -q tests > build/test/unit.log 2>&1 & pids="$$!"; \
	for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config > build/test/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for log in build/test/unit.log $(patsubst signoff/%.toml,build/test/%.log,$(CONFIGS)); do \
	  echo "== $$log"; cat $$log; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

unit: $(STAMP)
	$(PYTHON) -m pytest -q tests

signoff: $(STAMP) build/gds/vga.gds
	set -e; for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config; \
	done
	cat signoff/pending

channel:
	$(PYTHON) bench/channel/make_channel.py

# the drawn VGA; the GDS is built, never kept
.PHONY: gds layout-plot
gds: build/gds/vga.gds

build/gds/vga.gds: layout/vga.py
	mkdir -p $(@D)
	$(PYTHON) layout/vga.py $@

layout-plot: build/gds/vga.gds
	$(PYTHON) layout/plot.py $< doc/plots/vga_layout.png

plots: $(STAMP)
	$(PYTHON) bench/channel/plot_channel.py

$(STAMP): requirements.txt
	$(PYTHON) -m pip install -q -r requirements.txt
	mkdir -p build && touch $@

clean:
	rm -rf build

# Crossed corners: each bench once at each crossing beyond the locked corners, then doc/crossings.rst.
# The lane bench takes about 12 CPU minutes a corner. A run keeps signoff's output (sim.log) and its
# exit status in its own folder, so a failed run is recorded and the next one goes on. make -j2 runs
# two at a time, and CROSSINGS_BENCHES or CROSSINGS_CORNERS narrow the runs (the page lists the rest
# as not run).
CROSSINGS := bench/crossings/crossings.toml
CROSSINGS_NAMES = $(shell $(PYTHON) -c 'import tomllib; print(*(entry["name"] for entry in tomllib.load(open("$(CROSSINGS)", "rb"))["$(1)"]))')
CROSSINGS_CORNERS ?= $(call CROSSINGS_NAMES,corner)
CROSSINGS_BENCHES ?= $(call CROSSINGS_NAMES,bench)
CROSSINGS_RUNS = $(foreach bench,$(CROSSINGS_BENCHES),$(foreach corner,$(CROSSINGS_CORNERS),build/crossings/runs/$(bench)/$(corner)/status))

.PHONY: crossings crossings-runs FORCE
crossings: crossings-runs
	$(PYTHON) bench/crossings/report.py --config $(CROSSINGS) --runs build/crossings/runs --out doc/crossings.rst

crossings-runs: $(CROSSINGS_RUNS)

build/crossings/runs/%/status: FORCE | $(STAMP) build/gds/vga.gds
	rm -rf $(@D)
	mkdir -p $(@D)
	$(SIGNOFF) sim $(CROSSINGS) $(*D) --corner $(*F) --out $(@D)/signoff > $(@D)/sim.log 2>&1; \
	  echo $$? > $(@D)/status
	tail -n 3 $(@D)/sim.log

FORCE:

# Shaping probe: the eye before O and N as built and through a grid of shaping filters at the
# locked corners and ss_low_rc, then doc/shaping.rst. About 12 CPU minutes a corner, mostly the
# grid's peak distortion. Each corner runs at the shaping code that the RC calibration keeps there.
# SHAPING_VARIANT sets pa1 and pa2 parameters, and shape=K the shaping code, for the run (see the probe).
SHAPING := bench/shaping/shaping.toml
SHAPING_CORNERS ?= tt,ss_hot,ss_cold,ff_cold,ss_low_rc
SHAPING_JOBS ?= 3

.PHONY: shaping shaping-runs shaping-variant
shaping: shaping-runs
	$(PYTHON) bench/shaping/report.py --runs build/shaping/spec/shaping_probe --out doc/shaping.rst

shaping-runs: $(STAMP) build/gds/vga.gds
	-$(SIGNOFF) sim $(SHAPING) shaping_probe --corner $(SHAPING_CORNERS) --out build/shaping -j $(SHAPING_JOBS)

# One set of pa1 and pa2 sizes through the probe, without the grid, into build/shaping/variant:
# make shaping-variant SHAPING_VARIANT="pa2.ldeg=4.0 pa2.wcs=26 shape=1"
shaping-variant: $(STAMP) build/gds/vga.gds
	SHAPING_GRID=0 SHAPING_VARIANT="$(SHAPING_VARIANT)" $(SIGNOFF) sim $(SHAPING) shaping_probe \
	  --corner $(SHAPING_CORNERS) --out build/shaping/variant -j $(SHAPING_JOBS)
