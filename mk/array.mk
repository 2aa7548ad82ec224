PYTHON_EXE ?= python3

.PHONY: array-gds array array-png

# The GDS is redrawn every time, so a planted layout fault always reaches it.
array-gds:
	$(PYTHON) layout/pair.py build/gds
	$(PYTHON) layout/dvdd.py build/gds
	$(PYTHON) layout/wdrv.py build/gds
	$(PYTHON) layout/cwldrv.py build/gds
	$(PYTHON) layout/tsb.py build/gds
	$(PYTHON) layout/array_block.py build/gds

array: array-gds
	$(SIGNOFF) run signoff/array.toml

# the array's bottom-left corner: two pairs of columns, their foot and the first four rows
array-png: array-gds
	$(PYTHON_EXE) tools/plot_layout.py build/gds/inibit_array.gds -o doc/array_corner.png --window 0 0 21 34 --width 600
