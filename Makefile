# Lecquen: the team's targets. Each simulation goes through `signoff sim` (the project's sign-off
# tool), which loads the kit's models for the chosen corner; only `signoff run` signs off.
#
#   make bench CORNER=ss TEMP=0   the whole channel against the diode model, through full cycles
#   make sweep HOLDOFF=3          one hold-off setting (code 0..3 = 20/30/40/50 ns)
#   make test                     measurement tests (pytest), then the layout and every sign-off
#                                 configuration (signoff/devices.toml, signoff/lq_*.toml, lecquen)
#   make mc                       trip-point sigma over 300 fixed-seed mismatch samples (outside CI)
#   make crossings                quench, retrigger, holdoff and wake at the corners that
#                                 signoff/crossings.toml adds (sf, fs, ss hot, ff cold; outside CI)
#   make layout                   the drawn blocks (layout/channel.py, klayout.db) as GDS in build/gds
#   make model | dutycycle        not built yet: listed in signoff/pending

CONFIG  := signoff/lecquen.toml
CORNER  ?= tt
HOLDOFF ?= 0
PYTHON  ?= python3
JOBS    ?= $(shell nproc)
# The Python that has the klayout module (the kit's set-up names it PYTHON_EXE).
LAYOUT_PY ?= $(or $(PYTHON_EXE),python3)

# The specification's corners: tt, ss (ss_cold), ff (ff_hot), ss_rclow and ff_rchigh.
corner_name = $(if $(filter ss ss_cold,$(1)),ss_cold,$(if $(filter ff ff_hot,$(1)),ff_hot,$(if $(filter tt ss_rclow ff_rchigh,$(1)),$(1),$(error CORNER must be tt, ss, ff, ss_rclow or ff_rchigh, not $(1)))))
at_temp     = $(if $(TEMP),--at temp=$(TEMP),)

.PHONY: bench sweep test unit signoff mc crossings layout model dutycycle clean

bench:
	signoff sim $(CONFIG) quench retrigger idle --corner $(call corner_name,$(CORNER)) $(at_temp) -j $(JOBS) --out build/bench

sweep:
	@case "$(HOLDOFF)" in 0|1|2|3) ;; *) echo "HOLDOFF must be 0, 1, 2 or 3"; exit 2;; esac
	signoff sim $(CONFIG) holdoff --corner $(call corner_name,$(CORNER)) --at sel=$(HOLDOFF) $(at_temp) -j $(JOBS) --out build/sweep

unit:
	$(PYTHON) -m pytest -q tests

# The sign-off: the drawn cells first (make layout), then every configuration: the one-device
# cells and the channel's top (their drawing only: DRC, LVS and extraction; they have no row of
# their own, so those runs end SIGNOFF PARTIAL), each block alone (signoff/lq_*.toml), then the
# channel's rows (signoff/lecquen.toml, on lq_channel's extraction).
# Each stage's time is printed; the first configuration that fails stops the run.
BLOCK_CONFIGS := $(sort $(wildcard signoff/lq_*.toml))
CONFIGS := signoff/devices.toml $(BLOCK_CONFIGS) $(CONFIG)

signoff:
	@s=$$(date +%s); $(MAKE) --no-print-directory layout LAYOUT_PY=$(LAYOUT_PY) || exit 1; \
	  echo "stage make layout: $$(( $$(date +%s) - s )) s"
	@for cfg in $(CONFIGS); do \
	  s=$$(date +%s); \
	  case $$cfg in signoff/devices.toml|signoff/lq_channel.toml) only="--only lock,drc,lvs,pex";; *) only="";; esac; \
	  signoff run $$cfg $$only || { echo "stage $$cfg: failed after $$(( $$(date +%s) - s )) s"; exit 1; }; \
	  echo "stage $$cfg: $$(( $$(date +%s) - s )) s"; \
	done

test: unit signoff

# The specification's trip_sigma row takes 50 samples; this run's 300 stand beside it.
mc:
	signoff sim $(CONFIG) trip --corner tt --samples 300 -j $(JOBS) --out build/mc

# Every row of signoff/crossings.toml at each of its corners: long (hundreds of runs); the table is
# left in build/crossings/spec/table.md.
crossings:
	signoff sim signoff/crossings.toml quench retrigger holdoff wake -j $(JOBS) --out build/crossings
	cat build/crossings/spec/table.md

layout:
	@test -n "$$PDK_ROOT" -a -d "$$PDK_ROOT/sky130A" || { echo "make layout: the sky130A kit is missing (PDK_ROOT=$$PDK_ROOT has no sky130A)"; exit 1; }
	@$(LAYOUT_PY) -c 'import klayout.db' 2>/dev/null || { echo "make layout: $(LAYOUT_PY) has no klayout module (set PYTHON_EXE to a Python that has it)"; exit 1; }
	$(LAYOUT_PY) layout/channel.py build/gds

model dutycycle:
	@echo "make $@: not built yet; see signoff/pending"; exit 1

clean:
	rm -rf build
