# dun_tcam_filter: tcam16x16, a 16 x 16 ternary CAM hard macro on IHP SG13G2.
# make pattern   the main job: the whole macro writes, reads and searches its pattern at typical
# make test      what CI runs: generated files current, unit tests, the pending list, then `signoff run`, whole
# make netlists  rewrite the generated netlists and benches
# make layout    draw the core tcam_row4 (layout/tcam_row4.py, gdstk) into build/layout/tcam_row4.gds
# make layout-png  redraw layout/tcam_row4.png from that GDS (klayout module of $PYTHON_EXE)
# make tables    simulate the gm/ID and delay tables of sg13_lv devices (design/gmid)
# make crossings each block's shortest bench at the corner crossings, once, outside CI
#                (about an hour on two cores, 1.7 h of CPU with its one pattern run;
#                results under build/signoff/crossings)
# make plots     the datasheet's plots docs/plots/*.png (generated, committed): tools/plots.py runs
#                hold_snm, read_snm and search_delay once each (one core, under a minute) and draws
#                them; needs matplotlib; outside CI

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all pattern test unit generated signoff netlists pending layout layout-png crossings plots

all: test

pattern:
	$(SIGNOFF) sim signoff/tcam.toml pattern --corner tt

netlists:
	$(PYTHON) tools/netlists.py
	$(PYTHON) tools/benches.py

generated:
	$(PYTHON) tools/netlists.py --check
	$(PYTHON) tools/benches.py --check

unit:
	$(PYTHON) -m pytest -q tests

# the drawn core; always redrawn (a second), so that a patched script never meets a stale GDS
layout:
	@mkdir -p build/layout
	$(PYTHON) layout/tcam_row4.py build/layout/tcam_row4.gds

layout-png: layout
	$${PYTHON_EXE:-python3} layout/plot_tcam_row4.py build/layout/tcam_row4.gds layout/tcam_row4.png

pending:
	@echo "== signoff/pending: what is not met or not built yet =="
	@cat signoff/pending

signoff:
	@for c in $(CONFIGS); do echo "== signoff run $$c"; $(SIGNOFF) run $$c || exit 1; done

test: generated unit pending layout signoff

# not part of test: CI runs signoff/*.toml only
crossings: layout
	$(SIGNOFF) run crossings/crossings.toml -j 2

# not part of test: the plots' runs are the drawn core's, so the layout comes first
plots: layout
	$(PYTHON) tools/plots.py

-include mk/tables.mk
