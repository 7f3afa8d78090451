# ---------------------------------------------------------------------------
# crossings/Makefile.inc  Block benches at the corner crossings
# ---------------------------------------------------------------------------

CROSSINGS_CONFIG := crossings/crossings.toml
CROSSINGS_BUILD  := build/crossings
CROSSINGS_JOBS   ?= 2

# ss_cold is a sign-off corner as well, so it runs last
CROSSINGS        ?= ff_hot_low ff_cold_high sf_cold fs_cold ss_cold_rc_low ff_hot_rc_high ss_cold
CROSSING_BENCHES ?= loop mc_trim mc_comparator convert gain

CROSSINGS_LOGS = $(foreach corner,$(CROSSINGS),$(CROSSING_BENCHES:%=$(CROSSINGS_BUILD)/$(corner)/%.log))

.PHONY: crossings crossings-tables stretch calibrate

# ---------------------------------------------------------------------------
# Crossing runs
# ---------------------------------------------------------------------------

# Only the chosen runs are cleared, so a single bench can be run again with
# CROSSINGS and CROSSING_BENCHES on the command line. Benches go two at a
# time to leave the shared cores to the sign-off runs, short ones first.
crossings: netlists logic stimulus
	rm -rf $(CROSSINGS_LOGS) $(CROSSINGS_LOGS:.log=)
	@mkdir -p $(CROSSINGS_BUILD)
	@start=$$(date +%s); \
	started=$$(date -u '+%Y-%m-%d %H:%M:%S UTC'); \
	revision=$$(git rev-parse --short HEAD 2>/dev/null); \
	modified=$$(GIT_OPTIONAL_LOCKS=0 git status --porcelain --untracked-files=no 2>/dev/null | wc -l); \
	for bench in $(CROSSING_BENCHES); do for corner in $(CROSSINGS); do \
	  echo $$corner $$bench; \
	done; done | CROSSINGS_CONFIG=$(CROSSINGS_CONFIG) CROSSINGS_BUILD=$(CROSSINGS_BUILD) \
	  xargs -n 2 -P $(CROSSINGS_JOBS) crossings/run.sh; \
	{ echo; \
	  echo "target    = make crossings CROSSINGS=\"$(CROSSINGS)\" CROSSING_BENCHES=\"$(CROSSING_BENCHES)\""; \
	  echo "started   = $$started"; \
	  echo "revision  = $$revision"; \
	  echo "modified  = $$modified tracked files"; \
	  echo "finished  = $$(date -u '+%Y-%m-%d %H:%M:%S UTC')"; \
	  echo "wall time = $$(( $$(date +%s) - start )) s"; } >> $(CROSSINGS_BUILD)/runs.txt
	$(crossings_tables)

	@failed=$$(for log in $(CROSSINGS_LOGS); do \
	  grep -q '^exit status = 0' $$log 2>/dev/null || echo $$log; \
	done); \
	if [ -n "$$failed" ]; then \
	  echo "Runs that broke, missed a row or did not finish (see $(CROSSINGS_BUILD)/figures.txt):"; \
	  printf '  %s\n' $$failed; exit 1; \
	fi

# tables again after an interrupted run
crossings-tables:
	$(crossings_tables)

# ---------------------------------------------------------------------------
# Tables of every run in the folder
# ---------------------------------------------------------------------------

# figures.txt holds what each bench printed, rows.md the rows judged by signoff
define crossings_tables
@for log in $$(find $(CROSSINGS_BUILD) -mindepth 2 -maxdepth 2 -name '*.log' | sort); do \
  echo "== $$log"; grep -v '^  \|^netlists:' $$log; echo; \
done > $(CROSSINGS_BUILD)/figures.txt
@{ echo "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"; \
   echo "|---|---|---|---|---|---|---|---|"; \
   for table in $$(find $(CROSSINGS_BUILD) -path '*/spec/table.md' | sort); do \
     tail -n +3 $$table; \
   done; } > $(CROSSINGS_BUILD)/rows.md
@echo "Figures in $(CROSSINGS_BUILD)/figures.txt, rows in $(CROSSINGS_BUILD)/rows.md"
endef

# ---------------------------------------------------------------------------
# Stretch row at 1 MS/s
# ---------------------------------------------------------------------------

STRETCH_CORNERS ?= tt ss_cold ss_hot ff_hot

# The 1 MS/s row gates nothing and four runs on the extracted array would take
# CI past two hours, so it is run here, on the extracted array.
stretch: netlists logic stimulus layout
	@mkdir -p build/stretch
	@for corner in $(STRETCH_CORNERS); do echo $$corner; done | \
	  xargs -P $(CROSSINGS_JOBS) -I CORNER sh -c \
	  'signoff sim $(CROSSINGS_CONFIG) convert_fast --corner CORNER -j 1 --out build/stretch/CORNER > build/stretch/CORNER.log 2>&1; echo "CORNER: exit status $$?"'
	@grep -h '^convert_fast ' build/stretch/*.log

# ---------------------------------------------------------------------------
# Calibrated power-up on transistors
# ---------------------------------------------------------------------------

CALIBRATE_CORNERS ?= tt,ss_cold

# The engine, co-simulated in Icarus, calibrates the transistor converter once
# after power-up, and every integer input is then converted, on the extracted
# array.
calibrate: netlists logic logic-top stimulus layout
	@mkdir -p build
	signoff sim crossings/calibrate.toml calibrate --corner $(CALIBRATE_CORNERS) -j 2 \
	  --out build/calibrate > build/calibrate.log 2>&1; status=$$?; \
	  grep -h '^calibrate \|^cal_done_at\|^trim' build/calibrate.log build/calibrate/spec/calibrate/*/run.log; exit $$status
