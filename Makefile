SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

CONFIGS := $(wildcard signoff/*.toml)
CORNERS := typical slow_cold fast_hot
GAIN_RUN := build/signoff/mdiv.sim.gain/spec/gain/typical
JOBS ?= 2

all: build
	signoff sim signoff/mdiv.toml function --corner typical
	signoff sim signoff/mdiv.toml gain --corner typical
	python3 scripts/plot_transfer.py $(GAIN_RUN) doc/transfer.png

# what the benches simulate: the logic and every drawn block; CI builds through this target too
build: rtl netlists

rtl: build/rtl/mdiv_cal.vvp

build/rtl/mdiv_cal.vvp: rtl/mdiv_cal.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

test: rtl
	python3 -m pytest -q tests

check: build test
	for config in $(filter-out %.limits.toml,$(CONFIGS)); do signoff run $$config || exit 1; done
	@echo "signoff/pending:"
	@if [ -s signoff/pending ]; then cat signoff/pending; else echo "  (no open row)"; fi

MODELS = $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models

# corner headers for decks run outside the sign-off tool
build/corners/typical.sp: KIT = mos_tt res_typ cap_typ hbt_typ 27 3.3 1.2
build/corners/slow_cold.sp: KIT = mos_ss res_wcs cap_wcs hbt_wcs -40 3.0 1.08
build/corners/fast_hot.sp: KIT = mos_ff res_bcs cap_bcs hbt_bcs 125 3.6 1.32
# mismatch sample N at typical, as the sign-off tool writes it: the kit's mismatch sections and seed N
build/corners/typical_seed_%.sp: KIT = mos_tt_mismatch res_typ_mismatch cap_typ_mismatch hbt_typ_mismatch 27 3.3 1.2
build/corners/typical_seed_%.sp: SEED = $(*:typical_seed_%=%)
build/corners/%.sp: Makefile
	mkdir -p build/corners
	set -- $(KIT); { \
	  echo "* $* corner"; \
	  echo ".lib $(MODELS)/cornerMOSlv.lib $$1"; \
	  echo ".lib $(MODELS)/cornerMOShv.lib $$1"; \
	  echo ".lib $(MODELS)/cornerRES.lib $$2"; \
	  echo ".lib $(MODELS)/cornerCAP.lib $$3"; \
	  echo ".lib $(MODELS)/cornerHBT.lib $$4"; \
	  $(if $(SEED),echo ".option seed=$(SEED)";) \
	  echo ".temp $$5"; \
	  echo ".param vdd=$$6 vddl=$$7"; \
	  echo ".include $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"; \
	} > $@

# the drawn core; its gds is built, never kept
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
DRAWN := mdiv_mirror mdiv_quad mdiv_follow mdiv_ota mdiv_cmp mdiv_trim

layout: $(DRAWN:%=build/gds/%.gds)
	for cell in $(DRAWN); do python3 layout/kit_rules.py build/gds/$$cell.gds || exit 1; done

# the whole circuit's benches (signoff/mdiv.toml) simulate Magic's extraction of each block with the
# fingers of a transistor joined and the shorted dummies dropped (layout/reduce.py), which the sign-off
# tool matches to the schematic; each block's own rows (signoff/mdiv_core.toml, which sets no
# extracted netlist, so that signoff extract writes Magic's) run on Magic's netlist as it is
netlists: layout
	signoff extract signoff/mdiv_core.toml $(DRAWN)
	mkdir -p build/reduced
	for cell in $(DRAWN); do \
	  python3 layout/reduce.py build/extracted/$$cell.spice build/reduced/$$cell.spice || exit 1; \
	done

build/gds/%.gds: layout/%.py layout/common.py
	mkdir -p build/gds
	$(KLAYOUT) -r $< -rd output=$@

pictures: layout
	for cell in $(DRAWN); do \
	  $(KLAYOUT) -r layout/picture.py -rd gds=build/gds/$$cell.gds -rd png=doc/$$cell.png || exit 1; \
	done

# the quad alone, drawn and extracted
quad: netlists
	for corner in $(CORNERS); do \
	  signoff sim signoff/mdiv_core.toml quad --corner $$corner || exit 1; \
	done

# gain points with the quad's estimated leg resistance and heat, against the plain quad
legs: layout $(CORNERS:%=build/corners/%.sp)
	for corner in $(CORNERS); do bash benches/legs.sh $$corner || exit 1; done

CROSSINGS := slow_cold_3v6 fast_hot_3v0 ss_bcs ff_wcs sf fs
SHORT_BENCHES := trim loop follower cmp cal
EXTRA := signoff sim benches/extra.toml

# each block's shortest bench at the crossings, summaries in build/crossings.txt
crossings: rtl
	rm -f build/crossings.txt
	for corner in $(CROSSINGS); do \
	  for bench in $(SHORT_BENCHES); do \
	    $(EXTRA) $$bench --corner $$corner | tee -a build/crossings.txt || exit 1; \
	  done; \
	done

# the design review's runs, summaries in build/review.txt
review: rtl
	rm -f build/review.txt
	for corner in slow_cold fast_hot slow_cold_3v6; do \
	  $(EXTRA) settle --corner $$corner | tee -a build/review.txt || exit 1; \
	done
	$(EXTRA) step --corner fast_hot | tee -a build/review.txt
	$(EXTRA) mismatch_ratio --corner typical --samples 30 | tee -a build/review.txt
	$(EXTRA) copy_ratios --corner typical --samples 30 --schematic | tee -a build/review.txt

# the mismatch bench away from the typical corner, 30 samples each, summaries in build/mismatch.txt
# and each sample's log under build/mismatch/CORNER
mismatch_corners: build
	rm -f build/mismatch.txt
	for corner in slow_cold fast_hot; do \
	  signoff sim signoff/mdiv.toml mismatch --corner $$corner --samples 30 -j $(JOBS) \
	    --out build/mismatch/$$corner | tee -a build/mismatch.txt || exit 1; \
	done

# the four-quadrant variant under mismatch, 30 samples at typical, summaries in build/mismatch4q.txt
mismatch4q: build
	signoff sim benches/extra4q.toml mismatch4q --corner typical --samples 30 -j $(JOBS) \
	  --out build/mismatch4q | tee build/mismatch4q.txt

# the runs that once stopped at a clock edge, summaries in build/stalls.txt
stalls: build
	rm -f build/stalls.txt
	$(EXTRA) cal --corner ss_bcs | tee -a build/stalls.txt
	$(EXTRA) sine_zero --corner slow_cold | tee -a build/stalls.txt

# the calibration logic through the stock OpenROAD flow, timed at both corners
flow:
	signoff sim signoff/mdiv.toml flow

# the mismatch samples of the datasheet's error maps: the largest untrimmed unity-gain error and the
# median one among the 30 samples of the last sign-off run, in that order (make map_seeds prints them)
MAP_SEEDS := 6 18

map_seeds:
	python3 scripts/datasheet.py --pick-seeds

# gain points of each sample at code 32 and at its own calibrated code, every block of the drawn core
# from its extraction as the sign-off runs simulate it (build/reduced); summaries in build/maps.txt
CORE_CELLS = $(shell python3 -c 'import tomllib; print(*tomllib.load(open("signoff/mdiv_core.toml", "rb"))["library"]["cells"])')

maps: build $(MAP_SEEDS:%=build/corners/typical_seed_%.sp)
	@test -n "$(MAP_SEEDS)" || { echo "maps: MAP_SEEDS is empty; set it to what make map_seeds prints" >&2; exit 1; }
	@test -n "$(CORE_CELLS)" || { echo "maps: no cells read from signoff/mdiv_core.toml" >&2; exit 1; }
	rm -f build/maps.txt
	printf '%s\n' $(MAP_SEEDS) | xargs -P 2 -I SEED bash benches/maps.sh SEED $(CORE_CELLS) > build/maps.tmp
	sort -n -k2 build/maps.tmp > build/maps.txt
	rm build/maps.tmp
	cat build/maps.txt

# the datasheet's runs that the sign-off run does not make, summaries in build/datasheet.txt,
# then its plots and doc/datasheet.rst; the table comes from the last signoff run of signoff/mdiv.toml
datasheet: rtl netlists maps
	test -f build/signoff/mdiv/spec/values.csv || { echo "datasheet: run signoff run signoff/mdiv.toml first" >&2; exit 1; }
	rm -f build/datasheet.txt
	$(EXTRA) trim_codes --corner typical,slow_cold,fast_hot -j $(JOBS) | tee -a build/datasheet.txt
	$(EXTRA) transfer --corner typical -j 1 | tee -a build/datasheet.txt
	$(EXTRA) cal_trace --corner typical -j 1 | tee -a build/datasheet.txt
	python3 scripts/datasheet.py --map-seeds "$(MAP_SEEDS)"

.PHONY: all build rtl test check layout netlists pictures quad legs crossings review mismatch_corners mismatch4q stalls flow map_seeds maps datasheet
