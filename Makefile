CONFIG   := signoff/satreg.toml
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES  := output function quiescent line load droop startup bias_start ripple stability sequence vddh_step
CORNERS  := tt ss_cold ff_hot
CORNER   ?= tt
PYTHON   ?= python3

.PHONY: all typical corners test signoff check

all: typical

# every bench at one corner, figures printed
typical:
	@for bench in $(BENCHES); do \
		echo "== $$bench at $(CORNER)"; \
		signoff sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; \
	done

# every bench at every corner, without the mismatch samples
corners:
	@for corner in $(CORNERS); do $(MAKE) --no-print-directory typical CORNER=$$corner || exit 1; done

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do signoff run $$config || exit $$?; done

check: test signoff
