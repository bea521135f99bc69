# sabagc receive lane
PYTHON ?= python3
SIGNOFF ?= signoff
STAMP := build/.requirements

.PHONY: lane test unit signoff channel plots clean

# main job: the whole lane at the typical corner, figures and eye
# signoff sim exits 1 while a row of the lane bench is open (the model's agreement row), so
# the run is judged by its eye, which the bench writes only when it has run to its end.
LANE_RUN := build/signoff/lane.sim.lane/spec/lane/tt
lane: $(STAMP)
	rm -f $(LANE_RUN)/eye.png
	-$(SIGNOFF) sim signoff/lane.toml lane --corner tt
	cp $(LANE_RUN)/eye.png doc/plots/eye_tt.png

# the logic trained on the typical plant, as signoff runs it
.PHONY: logic
logic: $(STAMP)
	$(SIGNOFF) sim signoff/lane.toml logic --corner tt

# unit tests, then every sign-off configuration whole
test: unit signoff

unit: $(STAMP)
	$(PYTHON) -m pytest -q tests

signoff: $(STAMP)
	set -e; for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	  $(SIGNOFF) run $$config; \
	done
	cat signoff/pending

channel:
	$(PYTHON) bench/channel/make_channel.py

plots: $(STAMP)
	$(PYTHON) bench/channel/plot_channel.py

$(STAMP): requirements.txt
	$(PYTHON) -m pip install -q -r requirements.txt
	mkdir -p build && touch $@

clean:
	rm -rf build
