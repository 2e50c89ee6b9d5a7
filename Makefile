# PALTRA build and sign-off

comma := ,
space := $(empty) $(empty)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3
LAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)

.PHONY: all check-kit lock sim share release crossings mismatch layout pictures datasheet test pytest signoff pending clean

all: sim

check-kit:
	@if [ -z "$$PDK_ROOT" ] || [ ! -f "$$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" ]; then \
	  echo "error: the SKY130 kit was not found; set PDK_ROOT to the folder that holds sky130A" >&2; exit 1; fi
	@command -v ngspice >/dev/null || { echo "error: ngspice is not on PATH" >&2; exit 1; }
	@command -v signoff >/dev/null || { echo "error: the signoff command is not on PATH" >&2; exit 1; }

SIM_RUNS := build/signoff/paltra.sim

sim: check-kit
	@mkdir -p build
	@echo "running ac at tt"
	@signoff sim signoff/paltra.toml ac --corner tt --samples 0 > build/sim_ac.log 2>&1; status=$$?; \
	  grep -E "^(f0_code[0-9]+_khz|bw_code[0-9]+_khz|best_code|f0_trim_err_pct) =" $(SIM_RUNS).ac/spec/ac/tt/run.log \
	  || { echo "error: the ac run printed no figures, see build/sim_ac.log" >&2; exit 1; }; \
	  [ $$status -eq 0 ] || echo "note: a row was missed at tt, see build/sim_ac.log"
	@echo "running thd at tt"
	@signoff sim signoff/paltra.toml thd --corner tt --samples 0 > build/sim_thd.log 2>&1; status=$$?; \
	  grep -E "^(thd_db|vout_min_v|vout_max_v|f_test_khz) =" $(SIM_RUNS).thd/spec/thd/tt/run.log \
	  || { echo "error: the thd run printed no figures, see build/sim_thd.log" >&2; exit 1; }; \
	  [ $$status -eq 0 ] || echo "note: a row was missed at tt, see build/sim_thd.log"

SHARE_CORNERS := tt ss_typ ff_typ tt_cold tt_hot
SHARE_RUNS := build/share

share: check-kit
	@mkdir -p build
	@echo "running ac with transistor OTRAs"
	@signoff sim benches/share/share.toml ac --corner $(subst $(space),$(comma),$(SHARE_CORNERS)) --samples 0 \
	  --out $(SHARE_RUNS)/transistor > $(SHARE_RUNS).transistor.log 2>&1 || echo "note: a row was missed, see $(SHARE_RUNS).transistor.log"
	@echo "running ac with ideal OTRAs"
	@signoff sim benches/share/share.toml ac --corner $(subst $(space),$(comma),$(SHARE_CORNERS)) --samples 0 \
	  -D otra=benches/share/ideal_otra.spice --out $(SHARE_RUNS)/ideal > $(SHARE_RUNS).ideal.log 2>&1 || echo "note: a row was missed, see $(SHARE_RUNS).ideal.log"
	$(PYTHON) benches/share/otra_share.py $(SHARE_RUNS)/transistor $(SHARE_RUNS)/ideal $(SHARE_CORNERS)

RELEASE_CORNERS := tt,ss_typ,ff_typ,tt_low,tt_high,ss_low,ss_high,ff_low,ff_high

# The release bench probes each OTRA's output source by name, so it runs on the schematic.
release: check-kit
	@mkdir -p build
	@echo "running the release bench over MIM, supply and temperature"
	@signoff sim benches/release/release.toml release --corner $(RELEASE_CORNERS) --samples 0 --schematic \
	  --at vdd=1.62,1.8,1.98 --at temp=-40,27,85 --out build/release > build/release.log 2>&1 \
	  || echo "note: a row was missed, see build/release.log"
	@grep -E "^(release |row )" build/release.log

CROSSING_BENCHES := ac startup sleep stb carrier otra

crossings: check-kit
	@mkdir -p build/crossings
	@echo "running $(CROSSING_BENCHES) slow and cold at 1.98 V"
	@signoff sim signoff/paltra.toml $(CROSSING_BENCHES) --corner ss_cold --at vdd=1.98 --samples 0 \
	  --out build/crossings/ss_cold_1v98 > build/crossings/ss_cold_1v98.log 2>&1 || echo "note: a row was missed"
	@echo "running $(CROSSING_BENCHES) fast and hot at 1.62 V"
	@signoff sim signoff/paltra.toml $(CROSSING_BENCHES) --corner ff_hot --at vdd=1.62 --samples 0 \
	  --out build/crossings/ff_hot_1v62 > build/crossings/ff_hot_1v62.log 2>&1 || echo "note: a row was missed"
	@cat build/crossings/*/spec/table.md

MISMATCH_SAMPLES := 200
JOBS ?= 3

mismatch: check-kit layout
	@mkdir -p build
	@echo "running ac at tt with $(MISMATCH_SAMPLES) mismatch samples"
	@signoff sim signoff/paltra.toml ac --corner tt --samples $(MISMATCH_SAMPLES) -j $(JOBS) --out build/mismatch \
	  > build/mismatch.log 2>&1 || echo "note: a row was missed, see build/mismatch.log"
	$(PYTHON) benches/mismatch.py build/mismatch/spec/ac

layout:
	@echo "drawing the OTRA"
	@mkdir -p build/gds
	$(LAYOUT_PYTHON) layout/paltra_otra.py

pictures: layout
	$(LAYOUT_PYTHON) doc/layout_png.py

DATASHEET_RUNS := build/datasheet

# signoff sim exits non-zero on any missed row, so the plots judge whether every figure is there.
datasheet: check-kit pictures
	@mkdir -p $(DATASHEET_RUNS)
	@echo "running ac, startup, supply and model at tt, ss_cold and ff_hot"
	@signoff sim signoff/paltra.toml ac startup supply model --corner tt,ss_cold,ff_hot --samples 0 -j $(JOBS) \
	  --out $(DATASHEET_RUNS)/paltra > $(DATASHEET_RUNS)/paltra.log 2>&1 || echo "note: a row was missed or the run stopped, see $(DATASHEET_RUNS)/paltra.log"
	@echo "running ac at ss_lowrc_cold and ff_highrc_hot"
	@signoff sim signoff/crossings.toml ac --corner ss_lowrc_cold,ff_highrc_hot --samples 0 -j $(JOBS) \
	  --out $(DATASHEET_RUNS)/crossings > $(DATASHEET_RUNS)/crossings.log 2>&1 || echo "note: a row was missed or the run stopped, see $(DATASHEET_RUNS)/crossings.log"
	$(PYTHON) doc/plots.py $(DATASHEET_RUNS)/paltra $(DATASHEET_RUNS)/crossings

pytest:
	@echo "running the measurement tests"
	$(PYTHON) -m pytest -q tests

signoff: check-kit
	@for config in $(CONFIGS); do \
	  echo "running signoff on $$config"; \
	  signoff run $$config || exit 1; \
	done

pending:
	@echo "open items in signoff/pending:"
	@cat signoff/pending

test: pending pytest layout signoff

clean:
	rm -rf build
