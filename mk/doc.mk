# Datasheet curves from the last whole sign-off run, kept out of CI
.PHONY: datasheet-png
datasheet-png: | venv
	$(PYTHON) doc/plot_datasheet.py build/signoff/bectap doc

# Run time of every bench and fault of the last whole sign-off runs, for the README
.PHONY: bench-times
bench-times: | venv
	$(PYTHON) doc/bench_times.py build/signoff/bectap build/signoff/bectap_buffer_core
