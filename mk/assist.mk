# THE ASSIST'S WORTH
# The write margin with the assist and with its switches held on, at 1.1 V and 0.9 V, each corner at its
# own temperature and both skews at 0 and 70 C. Runs that find no trip make signoff sim exit 1, so its
# status is not used; the table tool fails on any run that is missing or unread.
ASSIST_POINTS := ss:0 fs:0,70 sf:0,70 tt:27 ff:70
ASSIST_JOBS := $(if $(filter 1,$(JOBS)),1,3)

.PHONY: assist assist-table
assist: build
	mkdir -p runs build/assist
	for point in $(ASSIST_POINTS); do \
		corner=$${point%%:*}; temps=$${point#*:}; \
		$(SIGNOFF) sim $(CONFIG) write_margin --out build/assist/$$corner --corner $$corner --samples 0 \
			--at assist=1,0 --at vdd=1.1,0.9 --at temp=$$temps -j $(ASSIST_JOBS) > build/assist/$$corner.log 2>&1 || true; \
	done
	$(MAKE) --no-print-directory assist-table

# the table alone, from the runs that make assist left in build/assist
assist-table:
	{ echo "Written by make assist (its last step, make assist-table) from the write_margin runs of"; echo; \
	  for point in $(ASSIST_POINTS); do echo "    $(SIGNOFF) sim $(CONFIG) write_margin --corner $${point%%:*} --samples 0 --at assist=1,0 --at vdd=1.1,0.9 --at temp=$${point#*:}"; done; \
	  echo; echo "Margins in mV, writing 0 / writing 1, over the loaded background (X and XB opposite to their cells, the deepest sag) and the quiet one (each equal to its cell). Worst is the lowest of both values and backgrounds, worth the worst with the assist over the worst held on, and the sag is at full swing over the loaded background, in mV."; echo; \
	  $(PYTHON) tools/assist_table.py $(foreach point,$(ASSIST_POINTS),build/assist/$(firstword $(subst :, ,$(point)))/spec); \
	} > build/assist/table.md
	mv build/assist/table.md runs/assist.md
