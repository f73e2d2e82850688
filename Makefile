# ------------------------------------------------------------------------------
# Makefile : Ocotillo PA build, trim and test targets
# ------------------------------------------------------------------------------

PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: test unit signoff trim design

# unit tests, then every sign-off configuration
test: unit signoff

unit:
	$(PYTHON) -m unittest discover -s tests -t .

signoff:
	@echo "open items (signoff/pending):"; cat signoff/pending; echo
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# production trim at tt, 1.8 V and 25 C, with its code table
trim:
	$(PYTHON) trim/trim.py --bench trim --process tt

# design point and budget tables from the class-E equations
design:
	$(PYTHON) -m design
