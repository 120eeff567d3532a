CONFIG   := signoff/satreg.toml
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES  := output function quiescent line load droop brownout dropout trip startup bias_start vddh_dip ripple stability sequence vddh_step vddh_carrier vddl_line vddl_rejection takeover_stability vddl_carrier model
CORNERS  := tt ss_cold ff_hot
CORNER   ?= tt
VENV     := build/venv
PYTHON   ?= $(VENV)/bin/python

# signoff's post steps and the model bench call python3, which must be the venv's
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv typical corners crossings results datasheet noise-perturbations pass-attempts gds picture rules test signoff check

all: typical

# Python's packages in a venv of our own, made from requirements.txt when missing or older
venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --no-cache-dir -r requirements.txt
	touch $@

# every bench at one corner, figures printed
typical: gds
	@for bench in $(BENCHES); do \
		echo "== $$bench at $(CORNER)"; \
		signoff sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; \
	done

# every bench at every corner, without the mismatch samples
corners:
	@for corner in $(CORNERS); do $(MAKE) --no-print-directory typical CORNER=$$corner || exit 1; done

# each block's shortest bench at the crossings of the ranges, recorded in doc/crossings.md
CROSSING_BENCHES := function line startup bias_start vddh_dip stability sequence brownout dropout droop vddh_step
CROSSING_CORNERS := tt ss_cold ff_hot ss_bcs ff_wcs
# the VDDL detector's benches set VDDL themselves, so they cross temperature and VDDH only
DETECTOR_CROSSING_BENCHES := vddl_line takeover_stability
JOBS ?= 4

crossings: gds
	@mkdir -p build
	@for corner in $(CROSSING_CORNERS); do \
		signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $$corner --samples 0 -j $(JOBS) \
			--at temp=0,70 --at vdd=1.8,3.3 --at vddl=0.75,3.3 --out build/crossings/$$corner \
			> build/crossings-$$corner.log 2>&1 || echo "== some crossing runs at $$corner missed, see doc/crossings.md"; \
	done
	@for corner in $(CROSSING_CORNERS); do \
		signoff sim benches/crossings.toml $(DETECTOR_CROSSING_BENCHES) --corner $$corner --samples 0 -j $(JOBS) \
			--at temp=0,70 --at vdd=1.8,3.3 --out build/crossings_detector/$$corner \
			> build/crossings_detector-$$corner.log 2>&1 || echo "== some detector crossing runs at $$corner missed, see doc/crossings.md"; \
	done
	$(PYTHON) doc/make_crossings.py build/crossings build/crossings_detector > doc/crossings.md

# every row on the schematic and on the extracted layout, recorded in doc/results.md
results: gds
	@mkdir -p build
	-signoff sim $(CONFIG) $(BENCHES) --schematic -j $(JOBS) --out build/results/schematic > build/results-schematic.log 2>&1
	-signoff sim $(CONFIG) $(BENCHES) -j $(JOBS) --out build/results/extracted > build/results-extracted.log 2>&1
	$(PYTHON) doc/make_results.py build/results > doc/results.md

# doc/datasheet.md and its plots from the runs of results, with an op run at light load a corner
datasheet: results
	$(PYTHON) doc/make_datasheet.py build/results --work build/w_ds

# the model bench's noise at tt with XCFF or reltol nudged, recorded in doc/noise_perturbations.md
noise-perturbations: venv
	@mkdir -p build
	$(PYTHON) doc/make_noise_perturbations.py build/noise_perturbations > doc/noise_perturbations.tmp
	mv doc/noise_perturbations.tmp doc/noise_perturbations.md

# VDDL rejection, start-up and takeover margin with the pass device or Cc changed, recorded in doc/pass_attempts.md
pass-attempts: venv
	@mkdir -p build
	$(PYTHON) doc/make_pass_attempts.py build/pass_attempts > doc/pass_attempts.tmp
	mv doc/pass_attempts.tmp doc/pass_attempts.md

# the core's layout, and the picture of it in doc/
gds: venv
	$(PYTHON) layout/satreg.py build/gds

picture: venv
	$(PYTHON) layout/satreg.py build/gds --png doc/satreg_layout.png

# the two rules that the kit's deck misses, measured on the built core
rules: gds
	$(PYTHON) layout/rules.py build/gds/satreg.gds --top satreg

test: venv
	$(PYTHON) -m pytest -q tests

signoff: venv
	@for config in $(CONFIGS); do signoff run $$config || exit $$?; done

check: test gds rules signoff
