# Lavrel receive slice: the make targets. `make help` lists them.
.DEFAULT_GOAL := help
SHELL := /bin/bash
CONFIG := signoff/lavrel.toml
CORNER ?= typ   # override: make lane CORNER=slow
CORNER := $(strip $(CORNER))
PYTHON ?= python3

define need
	@command -v $(1) >/dev/null || { echo "make: $(1) is not installed; run .ci/run or install it"; exit 1; }
endef

.PHONY: help
help: ## list the targets
	@grep -E '^[a-z_-]+:.*## ' $(MAKEFILE_LIST) | sed -E 's/:.*## /\t/' | sort | expand -t 14

.PHONY: generated
generated: ## check that the generated files equal what their generators write
	$(PYTHON) tables/pi_codes.py --check
	$(PYTHON) spice/lavrel_rx.py --check

.PHONY: unit
unit: generated ## the project's own tests of its measurements and generators (pytest)
	$(PYTHON) -m pytest -q tests

.PHONY: lane
lane: ## PRBS7 PAM4 through channel and the whole transistor receiver at CORNER (default typ)
	$(call need,signoff)
	$(call need,ngspice)
	signoff sim $(CONFIG) lane --corner $(CORNER)

.PHONY: channel
channel: ## the channel's own check: loss at 5 GHz, pulse response against an FFT of S21
	$(call need,signoff)
	signoff sim $(CONFIG) channel --corner $(CORNER)

.PHONY: pi
pi: ## PI phase against code over all 64 codes at CORNER (schematic until the PI is drawn)
	$(call need,signoff)
	signoff sim $(CONFIG) pi --corner $(CORNER)

.PHONY: test
test: unit ## the whole check of a landing: unit tests, signoff run on every configuration, the open list
	$(call need,signoff)
	$(call need,ngspice)
	signoff lock
	@for c in signoff/*.toml; do case $$c in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$c"; signoff run $$c || exit 1; done
	@echo "== signoff/pending: every unmet row and every part not yet built"
	@cat signoff/pending

NOT_BUILT = echo "make $@: not built yet ($(1)); see signoff/pending"; exit 1

.PHONY: budget train drift jtol layout datasheet
budget: ## link and jitter budget (not built yet)
	@$(call NOT_BUILT,the Python budget)
train: ## the logic against the models through training (not built yet)
	@$(call NOT_BUILT,the RTL and the real-number model)
drift: ## traffic while temperature and supplies move, on the model (not built yet)
	@$(call NOT_BUILT,the real-number model)
jtol: ## jitter tolerance on the model (not built yet)
	@$(call NOT_BUILT,the real-number model)
layout: ## the drawn data PI (not built yet)
	@$(call NOT_BUILT,the PI layout script)
datasheet: ## the datasheet from the last signoff tables (not built yet)
	@$(call NOT_BUILT,the datasheet generator)

.PHONY: clean
clean: ## remove build outputs
	rm -rf build
