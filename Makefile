# PALTRA build and sign-off

comma := ,
space := $(empty) $(empty)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3
LAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
RUNS ?= build
JOBS ?= 3
CODES := 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15

.PHONY: all check-kit lock sim share release crossings mismatch layout pictures datasheet supply-plot test pytest \
  signoff pending clean

all: sim

check-kit:
	@if [ -z "$$PDK_ROOT" ] || [ ! -f "$$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" ]; then \
	  echo "error: the SKY130 kit was not found; set PDK_ROOT to the folder that holds sky130A" >&2; exit 1; fi
	@command -v ngspice >/dev/null || { echo "error: ngspice is not on PATH" >&2; exit 1; }
	@command -v signoff >/dev/null || { echo "error: the signoff command is not on PATH" >&2; exit 1; }

# checks of a signoff sim run
# signoff sim exits 1 both for a missed row and for a failed run. check_sim LOG RUNS STATUS prints the missed rows
# and fails only on a failed run, a row that was not measured or a missing table. need_figures LOG NAME... prints
# each figure and fails on the first that the run log lacks.
SIM_CHECKS = \
  check_sim() { \
    log=$$1; runs=$$2; status=$$3; table=$$2/spec/table.md; \
    if [ "$$status" -gt 1 ]; then \
      echo "error: signoff sim stopped with exit status $$status, see $$log" >&2; tail -n 5 "$$log" >&2; return 1; fi; \
    if [ ! -f "$$table" ]; then echo "error: $$table is missing, see $$log" >&2; return 1; fi; \
    grep -E '^row [^ ]+, missed' "$$log"; \
    failed=$$(grep -v -e '^row ' -e '^Not a sign-off' "$$log" \
      | grep -E -e '; see ' -e 'runs failed' -e "no line 'name = number' was printed" -e '=none'); \
    if [ -n "$$failed" ]; then echo "error: a run failed, see $$log" >&2; echo "$$failed" >&2; return 1; fi; \
    if grep -q '| not measured' "$$table"; then \
      echo "error: a row was not measured, see $$log" >&2; grep '^row [^ ]*, not measured' "$$log" >&2; return 1; fi; \
    if [ "$$status" -eq 1 ] && ! grep -qE '\| missed( on the schematic)? \|$$' "$$table"; then \
      echo "error: signoff sim exited 1 with no missed row and no failed run, see $$log" >&2; return 1; fi; \
    return 0; \
  }; \
  need_figures() { \
    log=$$1; shift; \
    if [ ! -f "$$log" ]; then echo "error: $$log is missing" >&2; return 1; fi; \
    for name in "$$@"; do \
      grep -E "^$$name = [-+0-9.eE]+[[:space:]]*$$" "$$log" \
        || { echo "error: $$log has no line '$$name = number'" >&2; return 1; }; \
    done; \
  };

layout:
	@echo "drawing the OTRA"
	@mkdir -p build/gds
	$(LAYOUT_PYTHON) layout/paltra_otra.py

pictures: layout
	$(LAYOUT_PYTHON) doc/layout_png.py

# main job
AC_FIGURES := $(foreach code,$(CODES),f0_code$(code)_khz bw_code$(code)_khz) best_code f0_trim_err_pct op_help_codes
THD_FIGURES := thd_db vout_min_v vout_max_v f_test_khz

sim: check-kit layout
	@mkdir -p $(RUNS)/sim
	@echo "running ac at tt"
	@$(SIM_CHECKS) signoff sim signoff/paltra.toml ac --corner tt --samples 0 -j $(JOBS) --out $(RUNS)/sim/ac \
	  > $(RUNS)/sim/ac.log 2>&1; \
	  check_sim $(RUNS)/sim/ac.log $(RUNS)/sim/ac $$? && need_figures $(RUNS)/sim/ac/spec/ac/tt/run.log $(AC_FIGURES)
	@echo "running thd at tt"
	@$(SIM_CHECKS) signoff sim signoff/paltra.toml thd --corner tt --samples 0 -j $(JOBS) --out $(RUNS)/sim/thd \
	  > $(RUNS)/sim/thd.log 2>&1; \
	  check_sim $(RUNS)/sim/thd.log $(RUNS)/sim/thd $$? && need_figures $(RUNS)/sim/thd/spec/thd/tt/run.log $(THD_FIGURES)

# OTRA share of f0 and bandwidth
SHARE_CORNERS := tt ss_typ ff_typ tt_cold tt_hot tt_lowrc_cold tt_highrc_hot
SHARE_RUNS := $(RUNS)/share

share: check-kit layout
	@mkdir -p $(SHARE_RUNS)
	@echo "running ac with transistor OTRAs"
	@$(SIM_CHECKS) signoff sim benches/share/share.toml ac --corner $(subst $(space),$(comma),$(SHARE_CORNERS)) \
	  --samples 0 -j $(JOBS) --out $(SHARE_RUNS)/transistor > $(SHARE_RUNS)/transistor.log 2>&1; \
	  check_sim $(SHARE_RUNS)/transistor.log $(SHARE_RUNS)/transistor $$?
	@echo "running ac with ideal OTRAs"
	@$(SIM_CHECKS) signoff sim benches/share/share.toml ac --corner $(subst $(space),$(comma),$(SHARE_CORNERS)) \
	  --samples 0 -j $(JOBS) -D otra=benches/share/ideal_otra.spice --out $(SHARE_RUNS)/ideal \
	  > $(SHARE_RUNS)/ideal.log 2>&1; \
	  check_sim $(SHARE_RUNS)/ideal.log $(SHARE_RUNS)/ideal $$?
	$(PYTHON) benches/share/otra_share.py $(SHARE_RUNS)/transistor $(SHARE_RUNS)/ideal $(SHARE_CORNERS)

# release timer over MIM, supply and temperature
RELEASE_CORNERS := tt ss_typ ff_typ tt_low tt_high ss_low ss_high ff_low ff_high
RELEASE_VDD := 1.62 1.8 1.98
RELEASE_TEMP := -40 27 85
RELEASE_RUNS := $(RUNS)/release
RELEASE_FIGURES := release_us bias_settle_us release_after_settle_us release_before_2u6_us

release: check-kit layout
	@mkdir -p $(RUNS)
	@echo "running the release bench over MIM, supply and temperature"
	@$(SIM_CHECKS) signoff sim benches/release/release.toml release \
	  --corner $(subst $(space),$(comma),$(RELEASE_CORNERS)) --samples 0 -j $(JOBS) \
	  --at vdd=$(subst $(space),$(comma),$(RELEASE_VDD)) --at temp=$(subst $(space),$(comma),$(RELEASE_TEMP)) \
	  --out $(RELEASE_RUNS) > $(RELEASE_RUNS).log 2>&1; \
	  check_sim $(RELEASE_RUNS).log $(RELEASE_RUNS) $$? || exit 1; \
	  logs=$$(ls $(RELEASE_RUNS)/spec/release/*/run.log 2>/dev/null | wc -l); \
	  wanted=$$(( $(words $(RELEASE_CORNERS)) * $(words $(RELEASE_VDD)) * $(words $(RELEASE_TEMP)) )); \
	  if [ "$$logs" -ne "$$wanted" ]; then \
	    echo "error: $$logs run logs in $(RELEASE_RUNS)/spec/release, not $$wanted" >&2; exit 1; fi; \
	  for log in $(RELEASE_RUNS)/spec/release/*/run.log; do \
	    need_figures $$log $(RELEASE_FIGURES) > /dev/null || exit 1; \
	  done; \
	  grep -E "^(release |row )" $(RELEASE_RUNS).log

# block benches at the supply crossings
CROSSING_BENCHES := ac startup sleep stb carrier otra
CROSSING_RUNS := $(RUNS)/crossings
PEAK_FIGURES := idd_peak_ratio idd_peak_us

crossings: check-kit layout
	@mkdir -p $(CROSSING_RUNS)
	@echo "running $(CROSSING_BENCHES) slow and cold at 1.98 V"
	@$(SIM_CHECKS) signoff sim signoff/paltra.toml $(CROSSING_BENCHES) --corner ss_cold --at vdd=1.98 --samples 0 \
	  -j $(JOBS) --out $(CROSSING_RUNS)/ss_cold_1v98 > $(CROSSING_RUNS)/ss_cold_1v98.log 2>&1; \
	  check_sim $(CROSSING_RUNS)/ss_cold_1v98.log $(CROSSING_RUNS)/ss_cold_1v98 $$?
	@echo "running $(CROSSING_BENCHES) fast and hot at 1.62 V"
	@$(SIM_CHECKS) signoff sim signoff/paltra.toml $(CROSSING_BENCHES) --corner ff_hot --at vdd=1.62 --samples 0 \
	  -j $(JOBS) --out $(CROSSING_RUNS)/ff_hot_1v62 > $(CROSSING_RUNS)/ff_hot_1v62.log 2>&1; \
	  check_sim $(CROSSING_RUNS)/ff_hot_1v62.log $(CROSSING_RUNS)/ff_hot_1v62 $$?
	@$(SIM_CHECKS) for crossing in ss_cold_1v98 ff_hot_1v62; do \
	  echo; echo "$$crossing"; cat $(CROSSING_RUNS)/$$crossing/spec/table.md; \
	  logs=$$(ls $(CROSSING_RUNS)/$$crossing/spec/startup/*/run.log 2>/dev/null); \
	  if [ $$(echo "$$logs" | wc -w) -ne 1 ]; then \
	    echo "error: no single startup run log in $(CROSSING_RUNS)/$$crossing/spec/startup" >&2; exit 1; fi; \
	  echo "peak supply current after enable (startup, $$crossing)"; \
	  need_figures $$logs $(PEAK_FIGURES) || exit 1; \
	done

# ac with 200 mismatch samples
MISMATCH_SAMPLES := 200

# The summary runs even when a sample failed, since it names every failed sample.
mismatch: check-kit layout
	@mkdir -p $(RUNS)
	@echo "running ac at tt with $(MISMATCH_SAMPLES) mismatch samples"
	@$(SIM_CHECKS) signoff sim signoff/paltra.toml ac --corner tt --samples $(MISMATCH_SAMPLES) -j $(JOBS) \
	  --out $(RUNS)/mismatch > $(RUNS)/mismatch.log 2>&1; \
	  check_sim $(RUNS)/mismatch.log $(RUNS)/mismatch $$?; checked=$$?; \
	  $(PYTHON) benches/mismatch.py $(RUNS)/mismatch/spec/ac; summary=$$?; \
	  [ $$checked -eq 0 ] && [ $$summary -eq 0 ]

# datasheet runs and plots
DATASHEET_RUNS := $(RUNS)/datasheet

datasheet: check-kit layout pictures
	@mkdir -p $(DATASHEET_RUNS)
	@echo "running ac, startup, supply and model at tt, ss_cold and ff_hot"
	@$(SIM_CHECKS) signoff sim signoff/paltra.toml ac startup supply model --corner tt,ss_cold,ff_hot --samples 0 \
	  -j $(JOBS) --out $(DATASHEET_RUNS)/paltra > $(DATASHEET_RUNS)/paltra.log 2>&1; \
	  check_sim $(DATASHEET_RUNS)/paltra.log $(DATASHEET_RUNS)/paltra $$?
	@echo "running ac at ss_lowrc_cold and ff_highrc_hot"
	@$(SIM_CHECKS) signoff sim signoff/crossings.toml ac --corner ss_lowrc_cold,ff_highrc_hot --samples 0 \
	  -j $(JOBS) --out $(DATASHEET_RUNS)/crossings > $(DATASHEET_RUNS)/crossings.log 2>&1; \
	  check_sim $(DATASHEET_RUNS)/crossings.log $(DATASHEET_RUNS)/crossings $$?
	$(PYTHON) doc/plots.py $(DATASHEET_RUNS)/paltra $(DATASHEET_RUNS)/crossings
	$(PYTHON) doc/supply_plot.py $(DATASHEET_RUNS)/paltra

# supply to output from 10 kHz to 10 MHz
SUPPLY_RUNS := $(RUNS)/supply

supply-plot: check-kit layout
	@mkdir -p $(RUNS)
	@echo "running supply at tt, ss_cold and ff_hot"
	@$(SIM_CHECKS) signoff sim signoff/paltra.toml supply --corner tt,ss_cold,ff_hot --samples 0 -j $(JOBS) \
	  --out $(SUPPLY_RUNS) > $(SUPPLY_RUNS).log 2>&1; \
	  check_sim $(SUPPLY_RUNS).log $(SUPPLY_RUNS) $$?
	$(PYTHON) doc/supply_plot.py $(SUPPLY_RUNS)

pytest:
	@echo "running the measurement tests"
	$(PYTHON) -m pytest -q tests

signoff: check-kit layout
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
