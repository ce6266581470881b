PYTHON ?= python3

DATASHEET_RUN ?= build/signoff/gibor
DATASHEET_PLOTS := doc/plots

.PHONY: datasheet-plots

# plots of the last sign-off run, never of a partial one: the script fails on any missing input
datasheet-plots:
	$(PYTHON) scripts/datasheet_plots.py $(DATASHEET_RUN) $(DATASHEET_PLOTS)
