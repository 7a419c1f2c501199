SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all tran test unit signoff pending clean

all: tran

# WHOLE CIRCUIT IN TRANSIENT AT TT
tran:
	$(SIGNOFF) sim signoff/tanlix.toml tran --corner tt

test: unit signoff pending

unit:
	$(PYTHON) -m unittest discover -s tests -v

# Every configuration runs whole, and a failing one fails the target after
# the rest have run.
signoff:
	@status=0; for config in $(CONFIGS); do \
		echo "== $(SIGNOFF) run $$config"; \
		$(SIGNOFF) run $$config || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
