CORNER ?= tt_027C_1v80
PYTHON_EXE ?= python3
CONFIG := signoff/diomix.toml
CORE_CONFIG := signoff/core.toml
EXTRA := benches/extra.toml
BENCHES := chain ifbw s11 iso cmfb startup lolim

.PHONY: all main test pytest layout picture signoff $(BENCHES) coreiso opcheck clean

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

clean:
	rm -rf build
