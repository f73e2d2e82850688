# ------------------------------------------------------------------------------
# Makefile : Ocotillo PA build, trim and test targets
# ------------------------------------------------------------------------------

PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: test unit signoff layout pictures plots trim design crossings logic flow
.PHONY: records records-model records-code records-load records-spectrum records-band records-network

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

# Model parameters at the three corners for the long records. A missed
# agreement row must not stop the records, so the exit status is ignored, and
# records.py refuses a corner whose parameter files are missing or unfinished.
records-model: layout
	-signoff sim signoff/ocotillo_pa.toml model --corner tt,ss_1v62_m20c,ff_1v98_85c --out build/records/model -j 3

# long records on the Verilog-A model, into doc/records and doc/records.rst;
# each target runs three ngspice at a time, so run them without make -j
records: records-model
	$(PYTHON) model/records.py code load spectrum band network

records-code: records-model
	$(PYTHON) model/records.py code

records-load: records-model
	$(PYTHON) model/records.py load

records-spectrum: records-model
	$(PYTHON) model/records.py spectrum

records-band: records-model
	$(PYTHON) model/records.py band

records-network: records-model
	$(PYTHON) model/records.py network

# datasheet curves from the last sign-off run and the model records
plots:
	$(PYTHON) doc/plots.py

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
