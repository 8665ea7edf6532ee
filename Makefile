# ---------------------------------------------------------------------------
# Makefile    Build, check and sign off the delis library
# ---------------------------------------------------------------------------

SHELL   := /bin/bash
VENV    ?= .venv
PYTHON  ?= $(VENV)/bin/python
DELIS   ?= $(VENV)/bin/delis
KLAYOUT ?= klayout
CELLS   ?= ls_up_dcvs_x1 iso_and_lv
OUT     ?= build
CONFIG  ?= signoff/delis.toml

# one line per step with its minutes
define step
	@start=$$(date +%s); echo "== $(1)"; $(2); status=$$?; \
	echo "== $(1): $$(echo "scale=1; ($$(date +%s) - $$start) / 60" | bc) min"; exit $$status
endef

.PHONY: all build views extract check-template test signoff ci corners pending

all: build

# ---------------------------------------------------------------------------
# Views
# ---------------------------------------------------------------------------

build:
	$(DELIS) build $(CELLS) --out $(OUT)

views: build
	cp $(OUT)/lef/*.lef lef/
	cp $(OUT)/verilog/*.v verilog/

extract:
	signoff extract $(CONFIG)

# ---------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------

check-template:
	@mkdir -p $(OUT)/template
	@for cell in $(CELLS); do \
	  $(KLAYOUT) -b -r rules/template.drc -rd input=$(OUT)/gds/$$cell.gds -rd topcell=$$cell \
	    -rd report=$(OUT)/template/$$cell.lyrdb > $(OUT)/template/$$cell.txt 2>&1; status=$$?; \
	  echo "$$cell: $$(tail -n 1 $(OUT)/template/$$cell.txt)"; \
	  if [ $$status -ne 0 ]; then cat $(OUT)/template/$$cell.txt; exit 1; fi; \
	done

test:
	$(PYTHON) -m pytest -q

# OPEN passes here only because every open item stands in signoff/pending
signoff:
	@mkdir -p $(OUT)
	@signoff run $(CONFIG) | tee $(OUT)/signoff.txt; status=$${PIPESTATUS[0]}; \
	tail -n 1 $(OUT)/signoff.txt | grep -q '^SIGNOFF \(PASS\|OPEN\)' && exit $$status; exit 1

pending:
	@echo "Open items (signoff/pending):"; sed 's/^/  /' signoff/pending

# ---------------------------------------------------------------------------
# Whole runs
# ---------------------------------------------------------------------------

ci:
	$(call step,unit tests,$(MAKE) --no-print-directory test)
	$(call step,build,$(MAKE) --no-print-directory build)
	$(call step,extract,$(MAKE) --no-print-directory extract)
	$(call step,template rules,$(MAKE) --no-print-directory check-template)
	$(call step,signoff run,$(MAKE) --no-print-directory signoff)
	@$(MAKE) --no-print-directory pending

corners:
	@echo "make corners: characterisation at the corners of spec/corners.toml is not built yet (signoff/pending: unbuilt:command:corners)" >&2
	@exit 2
