# ------------------------------------------------------------------------------
# Makefile : Ocotillo PA build, trim and test targets
# ------------------------------------------------------------------------------

PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: test unit signoff layout pictures trim design crossings logic flow

# unit tests, then every sign-off configuration on the drawn layouts
test: unit signoff

unit:
	$(PYTHON) -m unittest discover -s tests -t .

include layout/Makefile.inc

CELLS := $(MACRO_BLOCKS) ocotillo_pa

# GDS and Magic views under build/layout
layout: $(CELLS:%=build/layout/%.gds)

# layout pictures for the datasheet, drawn from the GDS
pictures: $(CELLS:%=doc/layout_%.png)

# controller for the burst bench, run by ngspice through d_cosim
build/rtl/pa_ctrl.vvp: rtl/pa_ctrl.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

signoff: layout build/rtl/pa_ctrl.vvp
	@echo "open items (signoff/pending):"; cat signoff/pending; echo
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# production trim at tt, 1.8 V and 25 C, on the extracted macro with its wiring
trim: layout
	signoff extract signoff/ocotillo_pa_macro.toml ocotillo_pa --out build/trim/extract --to build/trim
	$(PYTHON) trim/trim.py --bench trim --process tt --macro build/trim/ocotillo_pa.spice

# controller bench and reset test, and its flow to a routed block
logic:
	$(PYTHON) tb/logic.py

flow:
	$(PYTHON) flow/run.py

# design point and budget tables from the class-E equations
design:
	$(PYTHON) -m design

# corner crossings, run once outside CI, table in doc/crossings.rst
crossings: layout
	$(PYTHON) crossings/run.py
