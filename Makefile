CORNER ?= tt_027C_1v80
PYTHON_EXE ?= python3
CONFIG := signoff/diomix.toml
CORE_CONFIG := signoff/core.toml
EXTRA := benches/extra.toml
BENCHES := chain ifbw s11 iso cmfb startup lolim

.PHONY: all main test pytest layout picture signoff datasheet $(BENCHES) coreiso opcheck crossings crossing-runs mismatch clean

all: main

# MAIN JOB
main: chain

# LAYOUT
# The script needs the klayout module: $PYTHON_EXE has it, and so does the venv of .ci/run.
layout: build/gds/core.gds

build/gds/core.gds: layout/core.py
	$(PYTHON_EXE) layout/core.py

# LAYOUT PICTURE, COMMITTED AS doc/core_layout.png
picture: build/gds/core.gds
	$(PYTHON_EXE) layout/render.py

# TESTS
test: pytest layout signoff

pytest:
	python3 -m pytest -q

signoff: layout
	@set -e; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config; \
	done

# DATASHEET TABLE
DIOMIX_RUN ?= build/signoff/diomix
CORE_RUN ?= build/signoff/core

datasheet:
	python3 doc/datasheet_table.py --diomix $(DIOMIX_RUN) --core $(CORE_RUN)

# ONE BENCH AT ONE CORNER
$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# CORE ALONE, 20 MISMATCH SAMPLES
coreiso:
	signoff sim $(CORE_CONFIG) $@ --corner $(CORNER)

# OPERATING POINT AT THE CROSSING AND AT A FROZEN PHASE
opcheck:
	signoff sim $(EXTRA) opcheck --schematic --corner ss_n40C_1v62
	signoff sim $(EXTRA) opcheck --schematic --corner ss_085C_1v62_rclow

# CROSSINGS
# Each bench runs once at each crossing, one corner a call and two calls at a time.
# -k lets the other runs finish when one misses, and the make still fails at the end.
CROSSING_CONFIG := benches/crossings.toml
CROSSING_CORNERS := ff_085C_1v62_rclow ss_n40C_1v62_rclow ff_n40C_1v98_rchigh ff_085C_1v98
CROSSING_OUT := build/signoff/crossings
CROSSING_RUNS := chain ifbw s11 cmfb startup_fast startup_slow lolim opcheck

RUN_chain := chain
RUN_ifbw := ifbw
RUN_s11 := s11
RUN_cmfb := cmfb
RUN_startup_fast := startup --at tramp=1e-7
RUN_startup_slow := startup --at tramp=1e-4
RUN_lolim := lolim
RUN_opcheck := opcheck --schematic

define crossing_rule
crossing-runs: crossing-$(1)-$(2)
.PHONY: crossing-$(1)-$(2)
crossing-$(1)-$(2):
	@mkdir -p $(CROSSING_OUT)/$(1)
	@/usr/bin/time -f "$(2) $(1): %e s" -o $(CROSSING_OUT)/$(1)/$(2).time \
	  signoff sim $(CROSSING_CONFIG) $(RUN_$(2)) --corner $(1) -j 1 --out $(CROSSING_OUT)/$(1)/$(2) \
	  > $(CROSSING_OUT)/$(1)/$(2).log 2>&1; \
	  status=$$$$?; cat $(CROSSING_OUT)/$(1)/$(2).log $(CROSSING_OUT)/$(1)/$(2).time; exit $$$$status
endef

$(foreach corner,$(CROSSING_CORNERS),$(foreach run,$(CROSSING_RUNS),$(eval $(call crossing_rule,$(corner),$(run)))))

crossings:
	@rm -rf $(CROSSING_OUT)
	@$(MAKE) --no-print-directory -k -j 2 crossing-runs; status=$$?; \
	  echo "== crossing rows"; awk 'FNR > 1 || NR == 1' $(CROSSING_OUT)/*/*/spec/values.csv; exit $$status

# MISMATCH
# 20 fixed-seed samples a corner; each call runs two samples at a time.
MISMATCH_CONFIG := benches/mismatch.toml
MISMATCH_CORNERS := tt_027C_1v80 ss_085C_1v62_rclow
MISMATCH_OUT := build/signoff/mismatch
MISMATCH_JOBS ?= 2

mismatch:
	@rm -rf $(MISMATCH_OUT)
	@status=0; for corner in $(MISMATCH_CORNERS); do \
	  for bench in chain lolim; do \
	    mkdir -p $(MISMATCH_OUT)/$$corner; \
	    /usr/bin/time -f "$$bench $$corner: %e s" \
	      signoff sim $(MISMATCH_CONFIG) $$bench --corner $$corner --samples 20 -j $(MISMATCH_JOBS) \
	      --out $(MISMATCH_OUT)/$$corner/$$bench || status=1; \
	  done; \
	done; \
	cat $(MISMATCH_OUT)/*/*/spec/table.md; exit $$status

clean:
	rm -rf build
