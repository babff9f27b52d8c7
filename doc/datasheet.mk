# DATASHEET
# Reads the outputs of the last signoff run in build/signoff, so it follows make check.
.PHONY: datasheet

datasheet:
	$(PYTHON) doc/datasheet.py
