CORNER ?= tt
CORNERS := tt ss ff
CONFIG := signoff/nelquo.toml
BENCHES := channel pad driver cmfb serializer sampler_timing dac_step
PYTHON ?= python3

ifeq ($(filter $(CORNER),$(CORNERS)),)
$(error unknown corner '$(CORNER)'; valid corners are: $(CORNERS))
endif

.PHONY: lane lane-codes test pytest signoff release datasheet gds layout layout-plot tables plots crossing trim logic flow model-params scan bathtub sampler-known-offset strongarm $(BENCHES)

# python packages the scripts import, installed once per checkout
build/.requirements: requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	mkdir -p build && touch $@

lane: build/.requirements
	signoff sim $(CONFIG) lane --corner $(CORNER) -j 1 --out build/lane/$(CORNER)

# the monitor comparator alone at ss, 1.14 V, -40 C, at ff, 1.26 V, 105 C and at tt, outside signoff
strongarm: build/.requirements
	$(PYTHON) benches/strongarm_alone.py --out build/strongarm --jobs 3

$(BENCHES): build/.requirements
	signoff sim $(CONFIG) $@ --corner $(CORNER) -j 1 --out build/bench/$@/$(CORNER)

# benches/lane_codes.toml from the lane runs of the last signoff run, at the commit of its run record
RUN ?= build/signoff/nelquo
lane-codes: build/.requirements
	$(PYTHON) scripts/lane_codes.py $(foreach corner,$(CORNERS),$(RUN)/spec/lane/$(corner)/command.log) --run $(RUN)

test: pytest signoff

pytest: build/.requirements
	$(PYTHON) -m pytest -q tests

# signoff exits 1 on SIGNOFF FAIL and 2 on SIGNOFF ERROR; OPEN and PASS exit 0.
# Both configurations run whole; the second runs even when the first fails, and either failure fails the target.
# signoff empties its folder when it starts, so the commit is taken before the run and its record
# (run_record.json, which the datasheet names) is written beside the report after it. The folders are
# removed first, so that a run that never starts cannot leave the last run's logs under a new record.
BEFORE = commit=$$(git rev-parse --short HEAD) || exit 1; changes=$$(git status --porcelain) || exit 1; \
	clean=false; test -n "$$changes" || clean=true
RECORD = $(PYTHON) -m measure.run_record write build/signoff

signoff: gds
	$(BEFORE); status=0; rm -rf build/signoff/nelquo build/signoff/driver; \
	signoff run $(CONFIG) || status=$$?; $(RECORD)/nelquo $$commit $$clean || status=1; \
	signoff run signoff/driver.toml || status=$$?; $(RECORD)/driver $$commit $$clean || status=1; \
	exit $$status

# the release bars on the product's configuration: nothing may be open
release: gds
	$(BEFORE); status=0; rm -rf build/signoff/nelquo; \
	signoff run $(CONFIG) --release || status=$$?; $(RECORD)/nelquo $$commit $$clean || status=1; \
	exit $$status

# doc/datasheet.md and its plots from the last signoff run of $(CONFIG) (make test or make release), which
# must have started from a clean tree (DIRTY=1 names its commit with uncommitted changes instead)
DIRTY ?=
datasheet: build/.requirements
	$(PYTHON) scripts/datasheet.py --run build/signoff/nelquo $(if $(DIRTY),--allow-dirty)

# the drawn driver: GDS from layout/driver.py, Magic's extraction through signoff, fingers joined
# into the netlist that every bench holding the driver simulates (signoff/*.toml, extracted key)
gds: build/.requirements
	$(PYTHON) layout/driver.py --out build/gds/driver.gds
	signoff extract signoff/driver.toml -D driver_netlist= --out build/magic/log --to build/magic driver
	$(PYTHON) layout/merge_fingers.py build/magic/driver.spice --out build/extracted/driver_merged.spice

# draw, check (DRC, LVS, extraction) and rerun the lane on the extracted driver at one corner
layout: gds
	signoff run signoff/driver.toml --only drc,lvs,pex
	$(MAKE) lane CORNER=$(CORNER)

layout-plot: gds
	$(PYTHON) scripts/plot_layout.py build/gds/driver.gds --out doc/driver_layout.png

tables:
	$(PYTHON) sizing/sweep.py --out build/sizing

# the channel and the make lane eye while working; the plots in doc/ are the datasheet's, from its run
plots:
	$(PYTHON) scripts/plot_channel.py --out build/plots/channel_loss.png --run "ngspice ac of channel/ at $$(git rev-parse --short HEAD)"
	$(PYTHON) scripts/plot_eye.py build/lane/tt --out build/plots/eye_tt.png \
		--title "far-end eye at tt, extracted, make lane at $$(git rev-parse --short HEAD)"

# the sampler bench without mismatch, run a second time with a known differential offset added at the pads
# from the end of calibration, which its residual search must return within one step of its 1 mV grid
# (design review W1); outside CI. By default at the ss_cold crossing (ss, 1.14 V, -40 C), where the pad pass
# gates conduct least and where the bench's first wait failed it; KNOWN_AT=tt, ss or ff for the others.
# KNOWN_WAIT=1 runs both with the first wait of one sample after calibration ends, which must fail.
KNOWN_OFFSET_MV ?= -6
KNOWN_AT ?= ss_cold
KNOWN_WAIT ?=
sampler-known-offset: build/.requirements
	NELQUO_SAMPLER_KNOWN_OFFSET_MV=$(KNOWN_OFFSET_MV) NELQUO_SAMPLER_KNOWN_WAIT_SAMPLES=$(KNOWN_WAIT) \
		signoff sim corners/crossings.toml sampler --corner $(KNOWN_AT) --samples 0 -j 1 \
		--out build/known-offset/$(KNOWN_AT)$(if $(KNOWN_WAIT),-wait$(KNOWN_WAIT))

# one bench at one crossing of corners/crossings.toml, outside CI
crossing: build/.requirements
	signoff sim corners/crossings.toml $(BENCH) --corner $(CROSSING) -j 1 --out build/crossing/$(BENCH)/$(CROSSING)

# the logic through the kit's OpenROAD flow to a routed block, once, outside signoff
flow:
	flow/run.sh build/flow

# model parameters from block runs at every corner, written to tests/cases by the model bench;
# signoff sim exits non-zero here because the bench stops before its figures, so the file is checked instead
model-params: build/.requirements
	for corner in $(CORNERS); do \
		rm -f tests/cases/model_$$corner.json; \
		NELQUO_PARAMS_OUT=$(CURDIR)/tests/cases/model_$$corner.json \
		signoff sim $(CONFIG) model --corner $$corner -j 1 --out build/model-params/$$corner; \
		test -s tests/cases/model_$$corner.json || exit 1; \
	done

# the model bench at one corner and its far-end bathtub from the run folder
BATHTUB := build/bathtub/model_$(CORNER)
bathtub: build/.requirements
	signoff sim $(CONFIG) model --corner $(CORNER) -j 1 --out $(BATHTUB)
	$(PYTHON) scripts/plot_bathtub.py $(BATHTUB)/spec/model/$(CORNER)/bathtub.json --out doc/bathtub_$(CORNER).png \
		--title "far-end bathtub at $(CORNER), model, make bathtub at $$(git rev-parse --short HEAD)"

# level and offset loops of the RTL under cocotb on the model at one corner
trim: build/.requirements
	$(PYTHON) tb/trim.py --corner $(CORNER) --out build/trim/$(CORNER)
	$(PYTHON) scripts/plot_training.py build/trim/$(CORNER)/group0/trace_nominal.json --out build/trim/$(CORNER)/training_trace.png

# the logic bench: the trim cases at tt and the Icarus reset test
logic: build/.requirements
	signoff sim $(CONFIG) logic --corner tt -j 1 --out build/bench/logic/tt

# threshold scan on the model against a transistor lane at one corner, outside CI. The model takes the
# committed parameters of the corner, and the transistor run of our own takes the corner's kit header and
# cells from make model-params, because the lane bench does not reach an operating point with the
# double-tail sampler (LANE=folder of a lane bench run compares with that run instead)
PARAMS ?= tests/cases/model_$(CORNER).json
KIT := build/model-params/$(CORNER)/spec/model/$(CORNER)
scan: build/.requirements
	test -s $(KIT)/header.spice && test -s $(KIT)/cells.spice
	$(PYTHON) -m model.scan --params $(PARAMS) --out build/scan/$(CORNER) --corner $(CORNER) \
		$(if $(LANE),--lane $(LANE),--header $(KIT)/header.spice --netlist $(KIT)/cells.spice)
	$(PYTHON) scripts/plot_scan.py build/scan/$(CORNER)/scan_model.json build/scan/$(CORNER)/scan_lane.json \
		--out doc/margin_scan.png \
		--title "margin scan at $(CORNER), model and schematic lane, make scan at $$(git rev-parse --short HEAD)"
