# ------------------------------------------------------------------------------
# Makefile                 Build, benches and tests of the read slice
# ------------------------------------------------------------------------------

PYTHON  := .venv/bin/python
CONFIG  := signoff/readeq.toml
TYPICAL := tt_25C_1v80
SLOW    := ss_125C_1v71

.PHONY: all venv test pytest signoff counts lane model channel odt logic trace synth clean

all: test

# ------------------------------------------------------------------------------
# environment
# ------------------------------------------------------------------------------

venv: .venv/done

.venv/done: requirements.txt
	/usr/bin/python3 -m venv .venv
	$(PYTHON) -m pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

# ------------------------------------------------------------------------------
# tests and sign-off
# ------------------------------------------------------------------------------

# The counts and the pending list are printed after a failed sign-off too,
# which keeps its status. The planted faults run in copies of the project,
# so every copy takes its ngspice slots from this tree's folder.
test: venv
	$(PYTHON) -m pytest -q tests
	export READEQ_SLOT_FOLDER=$(CURDIR)/build/ngspice-slots; \
	    signoff run $(CONFIG); status=$$?; \
	    $(PYTHON) -m readeq.counts build/signoff/readeq || status=1; \
	    echo "signoff/pending:"; cat signoff/pending; \
	    exit $$status

pytest: venv
	$(PYTHON) -m pytest -q tests

signoff: venv
	signoff run $(CONFIG)

counts: venv
	$(PYTHON) -m readeq.counts build/signoff/readeq

# ------------------------------------------------------------------------------
# benches while designing
# ------------------------------------------------------------------------------

# signoff sim exits 1 while a row of the lane has no value yet (the AMI row),
# so the target fails only on a miss that signoff/pending does not hold.
lane: venv
	mkdir -p build
	-signoff sim $(CONFIG) lane --corner $(TYPICAL) 2>&1 | tee build/lane_tt.log
	cp build/signoff/readeq.sim.lane/spec/lane/$(TYPICAL)/eye.png doc/img/eye_tt.png
	$(PYTHON) -m readeq.pending build/lane_tt.log signoff/pending
	@echo "eye plot of the typical lane: doc/img/eye_tt.png"

model: venv
	signoff sim $(CONFIG) model --corner $(SLOW)
	cp build/signoff/readeq.sim.model/spec/model/$(SLOW)/bathtub.png doc/img/bathtub_ss.png
	cp build/signoff/readeq.sim.model/spec/model/$(SLOW)/training_trace.png doc/img/training_trace.png

channel: venv
	signoff sim $(CONFIG) channel
	$(PYTHON) -m readeq.channel --plot doc/img/channel_loss.png

odt: venv
	for corner in tt_25C_1v80 ss_125C_1v71 ff_n40C_1v89; do \
	    signoff sim $(CONFIG) odt --corner $$corner || exit 1; \
	done

logic: venv
	signoff sim $(CONFIG) logic

trace: venv
	SIGNOFF_DIR=build/logic $(PYTHON) -m readeq.logic normal_tt
	$(PYTHON) -m readeq.plots trace build/logic/normal_tt/result.json 0 build/logic/training_trace_normal_tt.png

synth:
	yosys -p "read_slang rtl/*.sv --top rq_top; synth -top rq_top; stat"

clean:
	rm -rf build
