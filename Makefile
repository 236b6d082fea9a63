CORNER ?= tt_027C_1v80
PYTHON_EXE ?= python3
CONFIG := signoff/diomix.toml
CORE_CONFIG := signoff/core.toml
EXTRA := benches/extra.toml
BENCHES := chain ifbw s11 iso cmfb startup lolim pdcur wake model
RECORDS := record-twotone record-twotone-frozen record-gain-if record-gain-lo record-isolation record-s11

.PHONY: all main test pytest layout extracted picture signoff datasheet $(BENCHES) coreiso opcheck crossings crossing-runs mismatch noise-record records $(RECORDS) plots clean

all: main

# MAIN JOB
main: chain

# LAYOUT
# One script a drawn block; draw.py holds their drawing helpers and render.py the pictures.
# The scripts need the klayout module: $PYTHON_EXE has it, and so does the venv of .ci/run.
DRAWN := $(filter-out draw render,$(basename $(notdir $(wildcard layout/*.py))))

layout: $(DRAWN:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py layout/draw.py
	$(PYTHON_EXE) layout/$*.py

# MERGED EXTRACTIONS
# Magic gives every finger of the periphery as a device of its own, which slows each transient
# several times over. signoff/diomix.toml simulates these netlists instead, with the parallel
# fingers merged back into multi-finger devices and every wiring capacitance kept; each block's
# own configuration signs off Magic's netlist as it is.
MERGED := $(filter-out core,$(DRAWN))

extracted: $(MERGED:%=build/extracted/%.merged.spice)

build/extracted/%.merged.spice: build/gds/%.gds cells/%.spice diomix/netlist.py
	signoff extract signoff/$*.toml $*
	python3 -m diomix.netlist build/extracted/$*.spice $@

# LAYOUT PICTURES, COMMITTED AS doc/layout_NAME.png
picture: layout
	$(PYTHON_EXE) layout/render.py $(DRAWN)

# TESTS
test: pytest layout extracted signoff

pytest:
	python3 -m pytest -q

# Three configurations run at a time, the two whole-circuit ones first, and each has its own
# share of the cores. -O keeps each run's output together; -k lets the others finish when
# one fails, and the make still fails at the end.
CONFIGS := $(filter-out %.limits,$(basename $(notdir $(wildcard signoff/*.toml))))
SIGNOFF_ORDER := diomix diomix_iq $(filter-out diomix diomix_iq,$(CONFIGS))
SIGNOFF_CORES_diomix := 4
SIGNOFF_CORES_diomix_iq := 3
SIGNOFF_CORES_other := 2

signoff: layout extracted
	@$(MAKE) --no-print-directory -O -k -j 3 $(SIGNOFF_ORDER:%=signoff-run-%)

signoff-run-%:
	@echo "== signoff run signoff/$*.toml"
	@/usr/bin/time -f "signoff/$*.toml: %e s" signoff run signoff/$*.toml -j $(or $(SIGNOFF_CORES_$*),$(SIGNOFF_CORES_other))

# DATASHEET TABLE
# One run folder a configuration, build/signoff/NAME as make signoff leaves them.
SIGNOFF_RUNS ?= build/signoff

datasheet:
	python3 doc/datasheet_table.py --runs $(SIGNOFF_RUNS)

# ONE BENCH AT ONE CORNER
$(BENCHES): extracted
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# CORE ALONE, 20 MISMATCH SAMPLES
coreiso: layout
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
CROSSING_RUNS := chain ifbw s11 cmfb startup_fast startup_slow lolim pdcur wake opcheck
CROSSING_JOBS ?= 2

RUN_chain := chain
RUN_ifbw := ifbw
RUN_s11 := s11
RUN_cmfb := cmfb
RUN_startup_fast := startup --at tramp=1e-7
RUN_startup_slow := startup --at tramp=1e-4
RUN_lolim := lolim
RUN_pdcur := pdcur
RUN_wake := wake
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

crossings: extracted
	@rm -rf $(CROSSING_OUT)
	@$(MAKE) --no-print-directory -k -j $(CROSSING_JOBS) crossing-runs; status=$$?; \
	  echo "== crossing rows"; awk 'FNR > 1 || NR == 1' $(CROSSING_OUT)/*/*/spec/values.csv; exit $$status

# MISMATCH
# 20 fixed-seed samples a corner; each call runs two samples at a time. The operating point
# probes devices by name, so it runs on the schematics.
MISMATCH_CONFIG := benches/mismatch.toml
MISMATCH_CORNERS := tt_027C_1v80 ss_085C_1v62_rclow
MISMATCH_BENCHES ?= chain lolim opcheck
MISMATCH_OUT := build/signoff/mismatch
MISMATCH_JOBS ?= 2
MISMATCH_FLAGS_opcheck := --schematic

mismatch: extracted
	@rm -rf $(MISMATCH_OUT)
	@status=0; for corner in $(MISMATCH_CORNERS); do \
	  for bench in $(MISMATCH_BENCHES); do \
	    mkdir -p $(MISMATCH_OUT)/$$corner; \
	    flags=$$(test $$bench = opcheck && echo "$(MISMATCH_FLAGS_opcheck)"); \
	    /usr/bin/time -f "$$bench $$corner: %e s" \
	      signoff sim $(MISMATCH_CONFIG) $$bench $$flags --corner $$corner --samples 20 -j $(MISMATCH_JOBS) \
	      --out $(MISMATCH_OUT)/$$corner/$$bench || status=1; \
	  done; \
	done; \
	cat $(MISMATCH_OUT)/*/*/spec/table.md; \
	mkdir -p doc/records; \
	{ echo "# generated by make mismatch: signoff sim $(MISMATCH_CONFIG) with 20 samples at $(MISMATCH_CORNERS), benches $(MISMATCH_BENCHES), commit $$(git rev-parse --short HEAD)"; \
	  awk 'FNR > 1 || NR == 1' $(MISMATCH_OUT)/*/*/spec/values.csv; } > doc/records/mismatch_$(subst $(space),_,$(strip $(MISMATCH_BENCHES))).csv; \
	exit $$status

# NOISE SHARES AT tt, FOR THE DATASHEET PLOT
NOISE_OUT := build/signoff/records/model

noise-record: extracted
	rm -rf $(NOISE_OUT)
	signoff sim $(CONFIG) model --corner tt_027C_1v80 -j 1 --out $(NOISE_OUT)
	mkdir -p doc/records
	{ echo "# generated by make noise-record: signoff sim signoff/diomix.toml model --corner tt_027C_1v80, extracted core, model estimate"; \
	  cat $(NOISE_OUT)/spec/model/tt_027C_1v80/noise_contributions.csv; } > doc/records/noise_contributions.csv

# LONG RECORDS
# One signoff sim call a record into its own folder, then its CSV in doc/records/ from that folder.
# The calls run one after the other, the longer ones first, with RECORD_JOBS runs at a time.
RECORD_CONFIG := benches/records.toml
RECORD_OUT := build/signoff/records
RECORD_JOBS ?= 2
TWOTONE_CORNERS ?= tt_027C_1v80 ss_n40C_1v62
TWOTONE_LEVELS := -35,-30,-25
GAIN_IF_HZ := 1e6,2e6,5e6,10e6,20e6,50e6,100e6,150e6,200e6
GAIN_LO_V := 0.3,0.4,0.5,0.6,0.7,0.8,0.9
S11_CORNERS := tt_027C_1v80,ss_n40C_1v62,ss_085C_1v62,ss_085C_1v62_rclow,ff_n40C_1v98,ff_085C_1v62_rclow
empty :=
comma := ,
space := $(empty) $(empty)

# signoff sim exits non-zero when a row misses; the CSV is still written, and the make fails after it.
define record_call
	@mkdir -p $(RECORD_OUT)
	@status=0; /usr/bin/time -f "$(1): %e s" -o $(RECORD_OUT)/$(1).time \
	  signoff sim $(RECORD_CONFIG) $(2) -j $(RECORD_JOBS) --out $(RECORD_OUT)/$(1) \
	  > $(RECORD_OUT)/$(1).log 2>&1 || status=1; \
	  cat $(RECORD_OUT)/$(1).log $(RECORD_OUT)/$(1).time; \
	  python3 -m diomix.records $(1) $(RECORD_OUT)/$(1) doc/records --config $(RECORD_CONFIG) || status=1; \
	  exit $$status
endef

record-twotone: extracted
	$(call record_call,twotone,twotone --corner $(subst $(space),$(comma),$(strip $(TWOTONE_CORNERS))) --at pin_dbm=$(TWOTONE_LEVELS))

# R17: the same tones with the quad held at a frozen phase, to tell the static chain from the commutation
record-twotone-frozen: extracted
	$(call record_call,twotone_frozen,twotone_frozen --corner $(subst $(space),$(comma),$(strip $(TWOTONE_CORNERS))) --at pin_dbm=$(TWOTONE_LEVELS))

record-gain-if: extracted
	$(call record_call,gain_if,gain_if --corner tt_027C_1v80 --at fif=$(GAIN_IF_HZ))

record-gain-lo: extracted
	$(call record_call,gain_lo,gain_lo --corner tt_027C_1v80 --at lo_diff=$(GAIN_LO_V))

record-isolation: extracted
	$(call record_call,isolation,iso --corner tt_027C_1v80 --samples 20)

record-s11: extracted
	$(call record_call,s11_wide,s11_wide --corner $(S11_CORNERS))

records: extracted
	@$(MAKE) --no-print-directory -k $(RECORDS)

# DATASHEET PLOTS FROM doc/records/
plots:
	python3 doc/plots.py

clean:
	rm -rf build
