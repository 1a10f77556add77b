SHELL := /bin/bash
PYTHON ?= python3
VENV := .venv
CONFIG := signoff/coldwake.toml
TT_BENCHES := ac noise sparam wakeup

export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all tt venv test check iip3 clean

all: tt

# WHOLE CIRCUIT AT TT
tt: $(VENV)/.done
	@for bench in $(TT_BENCHES); do \
	  signoff sim $(CONFIG) $$bench --corner tt --samples 0 | grep -E "^$$bench tt:" || exit 1; \
	done

$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

venv: $(VENV)/.done

test: $(VENV)/.done
	python -m pytest -q tests

# CI
check: $(VENV)/.done
	@start=$$(date +%s); status=0; \
	python -m pytest -q tests || status=1; \
	signoff run $(CONFIG) || status=1; \
	echo "PENDING (signoff/pending)"; cat signoff/pending; \
	echo "make check took $$(( $$(date +%s) - start )) s"; \
	exit $$status

# RECORDS BEYOND CI
iip3: $(VENV)/.done
	python benches/iip3_record.py

clean:
	rm -rf build tests/cases/*/
