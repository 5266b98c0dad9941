# Datasheet curves from the last whole sign-off run, kept out of CI
.PHONY: datasheet-png
datasheet-png: | venv
	$(PYTHON) doc/plot_datasheet.py build/signoff/bectap doc
