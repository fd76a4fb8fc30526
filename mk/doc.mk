# Datasheet figures, plots and the demo

.PHONY: demo demo-run plots datasheet-table run-times

VENV = build/venv
PLOT_PYTHON = $(VENV)/bin/python3
MATPLOTLIB = $(VENV)/.matplotlib

# matplotlib from PyPI, nothing else
$(MATPLOTLIB):
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet matplotlib
	touch $@

# Figure tables from a whole signoff run, one report.json a configuration
SIGNOFF_RUN ?= build/signoff
DATASHEET_CONFIGS ?= mirrortrim,crossings,mt_core
SIGNOFF_RUN_LABEL ?= signoff run of the working tree

datasheet-table:
	python3 tools/datasheet_table.py --run $(SIGNOFF_RUN) --configs $(DATASHEET_CONFIGS) \
		--label "$(SIGNOFF_RUN_LABEL)" \
		--command "make datasheet-table SIGNOFF_RUN=$(SIGNOFF_RUN) DATASHEET_CONFIGS=$(DATASHEET_CONFIGS)" \
		--out doc/datasheet_figures.rst

# CPU minutes of each bench in a whole signoff run, from the logs in its run folders
run-times:
	python3 tools/run_times.py $(SIGNOFF_RUN)/mirrortrim $(SIGNOFF_RUN)/crossings $(SIGNOFF_RUN)/mt_core

# Plots. The runs behind them go to PLOT_RUNS, one ngspice at a time; the
# link at slow_hot takes about 15 minutes of one core.
PLOT_RUNS ?= build/plots
PLOT_READERS = tools/plots/readers.py tools/plots/common.py $(MATPLOTLIB)
PLOTS = doc/eye_slow_hot.png doc/bandwidth.png doc/detector_bias.png doc/sensitivity.png doc/calibration.png

plots: $(PLOTS)

$(PLOT_RUNS)/link/spec/values.csv: benches/link.sp | all
	signoff sim signoff/mirrortrim.toml link --corner slow_hot --at pin_dbm=-25 --at rate_mbps=622 -j 1 --out $(PLOT_RUNS)/link

$(PLOT_RUNS)/bandwidth/spec/values.csv: benches/bandwidth.sp | all
	signoff sim signoff/mirrortrim.toml bandwidth --corner tt,slow_cold,slow_hot,fast_cold -j 1 --out $(PLOT_RUNS)/bandwidth

$(PLOT_RUNS)/detector_bias/spec/values.csv: benches/detector_bias.sp | netlists
	signoff sim signoff/mirrortrim.toml detector_bias --corner tt,slow_hot -j 1 --out $(PLOT_RUNS)/detector_bias

doc/eye_slow_hot.png: $(PLOT_RUNS)/link/spec/values.csv tools/plots/eye.py $(PLOT_READERS)
	$(PLOT_PYTHON) -m tools.plots.eye --run $(PLOT_RUNS)/link --corner slow_hot --out $@

doc/bandwidth.png: $(PLOT_RUNS)/bandwidth/spec/values.csv tools/plots/bandwidth.py $(PLOT_READERS)
	$(PLOT_PYTHON) -m tools.plots.bandwidth --run $(PLOT_RUNS)/bandwidth --out $@

doc/detector_bias.png: $(PLOT_RUNS)/detector_bias/spec/values.csv tools/plots/detector_bias.py $(PLOT_READERS)
	$(PLOT_PYTHON) -m tools.plots.detector_bias --run $(PLOT_RUNS)/detector_bias --out $@

doc/sensitivity.png: doc/sensitivity.csv tools/plots/sensitivity.py $(PLOT_READERS)
	$(PLOT_PYTHON) -m tools.plots.sensitivity --table $< --out $@

doc/calibration.png: doc/calibration.csv tools/plots/calibration.py $(PLOT_READERS)
	$(PLOT_PYTHON) -m tools.plots.calibration --table $< --out $@

# Demo: the whole chain at typical, then the link's own figures and the eye of
# that run. signoff sim's table is kept in build/demo.log and not printed,
# because it shows every row on link.bit_errors at this one point, the -30 and
# -15 dBm rows among them.
DEMO_AT = --at pin_dbm=-25 --at rate_mbps=622
DEMO_FIGURES = bit_errors power_mw latency_ns carrier_step_ps

demo:
	@echo "make demo: builds what is missing, then runs the link at tt, -25 dBm and 622 Mb/s (about 25 minutes on one core)"
	@$(MAKE) --no-print-directory demo-run

demo-run: all $(MATPLOTLIB)
	@signoff sim signoff/mirrortrim.toml link --corner tt $(DEMO_AT) -j 1 --out build/demo > build/demo.log 2>&1; \
	status=$$?; \
	python3 -m tools.demo_figures --run build/demo --bench link --corner tt $(DEMO_AT) --figures $(DEMO_FIGURES) || \
	  { tail -20 build/demo.log; exit 1; }; \
	$(PLOT_PYTHON) -m tools.plots.eye --run build/demo --corner tt --out build/demo/eye_tt.png && \
	echo "Eye at the slicer input of this run: build/demo/eye_tt.png"; \
	test $$status = 0 || echo "signoff sim reported a failed run or row, see build/demo.log"; \
	exit $$status
