# wigtrim: make test runs what CI runs; make sim runs one bench at one corner.
BENCH  ?= tester
CORNER ?= typ
CONFIG := signoff/wigtrim.toml

.PHONY: test unit signoff sim deps layout

# What CI runs: the measurement code's tests, the drawn core's GDS, then the
# whole sign-off of each configuration, then the list of what is not met yet.
CONFIGS := $(CONFIG) signoff/gm3_core.toml
test: unit layout
	@rc=0; for c in $(CONFIGS); do signoff run $$c || rc=$$?; done; \
	echo "---- signoff/pending: not met or not built yet ----"; \
	cat signoff/pending; exit $$rc

unit:
	python3 -m unittest discover -s tests -v

signoff:
	signoff run $(CONFIG)

# One bench at one corner while working, e.g. make sim BENCH=startup CORNER=slow_cold
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

deps:
	@for t in ngspice iverilog signoff python3 klayout magic netgen; do command -v $$t >/dev/null || { echo "missing: $$t"; exit 1; }; done
	@python3 -c "import numpy" || { echo "missing: numpy"; exit 1; }
	@echo "tools present"

# The drawn gm3 core (layout/gm3_core.py, IHP PCells) -> build/gds/gm3_core.gds;
# signoff/gm3_core.toml checks it (DRC, LVS, f0_step on the extracted core).
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
layout:
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/gm3_core.py
