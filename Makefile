PYTHON ?= python3
JOBS ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CHAIN_BENCHES := trim noise power tone tia_loop follower_loop core_ac

.PHONY: all chain test check

all: chain

chain:
	@for bench in $(CHAIN_BENCHES); do \
		signoff sim signoff/hoappg.toml $$bench --corner tt || exit 1; \
	done

test:
	$(PYTHON) -m unittest discover -s tests -t . -v

check: test
	@for config in $(CONFIGS); do \
		signoff run $$config -j $(JOBS) || exit 1; \
	done
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
