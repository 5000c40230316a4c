# Dabrel: a 16 Gb/s NRZ receiver lane on ASAP7. `make lane` is the main job (the lane at typical); `make test` is
# what CI runs. Both start by installing the Python packages the project imports.
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/dabrel.toml
export MPLCONFIGDIR ?= $(CURDIR)/build/mpl

.PHONY: setup lane model rtl flow datasheet plots-model plots-pi plots-rtl power test pytest signoff pending cpu plots sizing channel ctle pi offset latency thresh reach lane-ends wire-loads

setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt

# The main job: the whole transistor lane at typical through the channel: the bench `lane` that sign-off runs,
# here with the leaves of blocks/ and the header it builds from the locked limits; keeps the eye plot.
lane: setup
	$(PYTHON) benches/lane.py --corner tt --plot doc/plots/eye_tt.png

# The transistor lane at both ends of the cable range: the 3 dB cable at ff and the 18 dB cable at ss from the
# model's trained state on each, side by side (two cores, about 45 minutes); writes build/lane_ends/results.txt and
# doc/lane_ends.md. Not in CI.
lane-ends: setup
	$(PYTHON) tools/lane_ends.py --short channel/cable03.sp --long channel/cable18.sp --out build/lane_ends --record doc/lane_ends.md

# Everything CI runs: the project's own tests and the sign-off run (side by side: each is one ngspice at a time, or
# a few), then the pending list and CPU per bench.
test: setup
	$(MAKE) -j2 --output-sync=target pytest signoff
	$(MAKE) pending cpu

pytest:
	$(PYTHON) -m pytest -v -s tests

signoff:
	$(SIGNOFF) lock
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "---- signoff/pending: what is not met or not built yet ----"
	@cat signoff/pending

cpu:
	@$(PYTHON) tools/cpu_report.py build/signoff/dabrel

# One bench at one corner while working, e.g. `make ctle CORNER=ss`
CORNER ?= tt
ctle channel pi offset latency thresh reach:
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER)

# The model stage alone (block runs, model, C bring-ups, jitter tolerance) at a corner: bench `model`
model: setup
	$(PYTHON) benches/lane.py --bench model --corner $(CORNER) --folder build/model/$(CORNER)

# The logic's tests (cocotb on Icarus, the C training code through ctypes): bench `rtl`
rtl: setup
	$(PYTHON) benches/rtl.py

# The logic's OpenROAD flow (asap7, slow and fast Liberty): bench `flow`, about 15 minutes on 4 cores
flow:
	$(PYTHON) benches/flow.py --folder build/flow

# The datasheet's generated parts from a sign-off run folder: make datasheet RUN=build/signoff/dabrel LABEL="..."
RUN ?= build/signoff/dabrel
datasheet:
	$(PYTHON) tools/datasheet.py $(RUN) --run-label "$(LABEL)"

sizing:
	for c in tt ss ff; do $(PYTHON) sizing/sweep.py --corner $$c || exit 1; done

channel-fit:
	$(PYTHON) channel/fit.py

plots: setup
	$(PYTHON) channel/plot.py
	$(PYTHON) channel/plot.py --set
	$(PYTHON) model/plot_training.py

# The datasheet's other plots and the power per block (each names its run in the PNG's footer): bathtub and jitter
# tolerance from the model at tt, ss, ff (about 13 CPU-min), interpolator steps from bench pi (about 10 CPU-min),
# the RTL's training trace under the C code (bench rtl), power per block at a corner (about 9 CPU-min at tt)
plots-model: setup
	$(PYTHON) tools/plot_model.py --jobs 3 --folder build/plot_model
plots-pi:
	$(PYTHON) tools/plot_pi_steps.py --folder build/pi_steps
plots-rtl: setup
	DABREL_TRACE_DIR=$(CURDIR)/build/trace $(PYTHON) benches/rtl.py --folder build/trace/rtl
	$(PYTHON) tools/plot_training.py build/trace/training_rtl_tt.csv doc/plots/training_rtl_tt.png
power: setup
	$(PYTHON) benches/power.py --corner $(CORNER) --folder build/power/$(CORNER)

# The layout step's report (doc/wire_loads.md): the lane, interpolator and latency benches at tt, ss and ff with wire
# loads at 1 and 2 times, the deserialiser's chain run likewise, and the per-group reruns of the block benches at ss
# (benches/wire_blame.py); about 4 CPU-hours, WL_JOBS runs at a time. The report and doc/plots/eye_ss_2x.png are
# written by tools/wire_loads_report.py from these runs.
WL := build/wire_loads
WL_JOBS ?= 6
wire-loads: setup
	mkdir -p $(WL)/deser
	echo "commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- blocks benches model rtl || echo ' with local changes'), started $$(date -u '+%Y-%m-%d %H:%M UTC')" > $(WL)/run.txt
	$(SIGNOFF) sim $(CONFIG) lane pi latency --corner tt,ss,ff --at wire_scale=1,2 -j $(WL_JOBS) --out $(WL)/signoff
	printf '%s\n' tt_ws1 tt_ws2 ss_ws1 ss_ws2 ff_ws1 ff_ws2 | xargs -P $(WL_JOBS) -I{} sh -c \
	  '$(PYTHON) benches/deser_chain.py --corner $${1%_ws*} --wire-scale $${1#*_ws} --folder $(WL)/deser/$$1 > $(WL)/deser/$$1.log' _ {}
	$(PYTHON) benches/wire_blame.py --bench pi --corner ss -j $(WL_JOBS) --folder $(WL)/blame_pi_ss > $(WL)/blame_pi_ss.log
	$(PYTHON) benches/wire_blame.py --bench latency --corner ss -j $(WL_JOBS) --folder $(WL)/blame_latency_ss > $(WL)/blame_latency_ss.log
	$(PYTHON) benches/wire_blame.py --bench deser --corner ss -j $(WL_JOBS) --folder $(WL)/blame_deser_ss > $(WL)/blame_deser_ss.log
	$(PYTHON) tools/wire_loads_report.py --runs $(WL)
