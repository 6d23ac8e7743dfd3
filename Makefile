CORNER ?= typical
PYTHON ?= python3
CORNERS := typical slow fast

.PHONY: setup tables loop loop-step dco plots cosim test pytest signoff model layout datasheet check-env

setup:
	bash .ci/setup

check-env:
	@test -n "$(PDK_ROOT)" || { echo "error: PDK_ROOT is not set; point it at the folder that holds ihp-sg13g2" >&2; exit 2; }
	@test -d "$(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice" || { echo "error: no ihp-sg13g2 kit under PDK_ROOT=$(PDK_ROOT)" >&2; exit 2; }
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; *) echo "error: unknown corner '$(CORNER)'; use one of: $(CORNERS)" >&2; exit 2;; esac

tables: check-env
	$(PYTHON) -m tobalo.tables

loop: check-env cosim
	$(PYTHON) -m tobalo.loop --corner $(CORNER)

loop-step: check-env cosim
	$(PYTHON) -m tobalo.loop_step --corner $(CORNER)

dco: check-env
	$(PYTHON) -m tobalo.dco --corner $(CORNER)

# every corner, or the one given as CORNER= on the command line
MODEL_CORNERS = $(if $(filter command line,$(origin CORNER)),$(CORNER),$(CORNERS))

model:
	@for corner in $(MODEL_CORNERS); do \
	  case " $(CORNERS) " in *" $$corner "*) ;; *) echo "error: unknown corner '$$corner'; use one of: $(CORNERS)" >&2; exit 2;; esac; \
	done
	@$(MAKE) --no-print-directory -f $(firstword $(MAKEFILE_LIST)) check-env CORNER=typical
	@set -e; for corner in $(MODEL_CORNERS); do \
	  echo "== model at $$corner (jitter_ps is an estimate)"; \
	  $(PYTHON) -m tobalo.model --corner $$corner --brief; \
	done

plots:
	$(PYTHON) -m tobalo.plots --corner $(CORNER)

pytest: cosim
	$(PYTHON) -m pytest -q tests

signoff: cosim layout
	@set -e; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; signoff run $$config; \
	done
	@echo "== signoff/pending"; cat signoff/pending

test: pytest signoff

layout: build/layout/cml_cell23.gds build/layout/tspc_cell23.gds

build/layout/%.gds: layout/%.py layout/kit.py
	$(PYTHON) layout/$*.py

datasheet:
	@echo "error: make $@ is not built yet (listed in signoff/pending)" >&2; exit 2

include rtl/build.mk
