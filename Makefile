# dun_tcam_filter: tcam16x16, a 16 x 16 ternary CAM hard macro on IHP SG13G2.
# make pattern   the main job: the whole macro writes, reads and searches its pattern at typical
# make test      what CI runs: generated files current, unit tests, the pending list, then `signoff run`, whole
# make netlists  rewrite the generated netlists and benches
# make layout    draw the core tcam_row4 (layout/tcam_row4.py, gdstk) into build/layout/tcam_row4.gds
# make layout-png  redraw layout/tcam_row4.png from that GDS (klayout module of $PYTHON_EXE)
# make tables    simulate the gm/ID and delay tables of sg13_lv devices (design/gmid)
# make logic     the wrapper RTL in Icarus: its self-checking bench around the macro's model and
#                its reset test (prints failures and reset_unknowns; a few seconds)
# make lint      Verilator's lint of the wrapper RTL (-Wall)
# make flow      the wrapper logic (rtl/) through the stock OpenROAD flow on ihp-sg13g2, with its
#                sign-off timing at the slow and fast corners (flow/run.sh; FLOW_HOME set; about
#                2 minutes on two threads; outputs under build/flow)
# make flow-png  redraw doc/plots/flow_layout.png from the routed GDS of `make flow`
# make crossings each block's shortest bench at the corner crossings, once, outside CI
#                (67 min with -j 4 and 127 CPU-minutes, its one pattern run 48 min;
#                results under build/signoff/crossings)
# make timing   the datasheet's pin timing (setup, hold, CLK fall to RD/RM, shortest high and low
#                times) at the slow corner, -20 and 85 C, and the write, read and idle energy at
#                typical: block decks of characterisation/timing.toml, outside CI (about 72
#                CPU-minutes; results under build/signoff/timing-*)
# make model-sweep  the model's search delay over 1.08..1.32 V and -20..85 C, outside CI
#                (doc/model_sweep.md, doc/plots/model_delay_vs_vt.png; about 1.5 CPU-minutes)
# make plots     the datasheet's plots doc/plots/*.png (generated, committed): tools/plots.py runs
#                hold_snm, read_snm and search_delay once each (one core, under a minute) and draws
#                them; needs matplotlib; outside CI

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all pattern test unit generated signoff netlists pending layout layout-png crossings \
	logic lint model-sweep timing flow flow-png plots

all: test

pattern:
	$(SIGNOFF) sim signoff/tcam.toml pattern --corner tt

logic:
	sh benches/logic/run.sh

lint:
	verilator --lint-only -Wall rtl/tcam_wrap.sv rtl/tcam_march.sv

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

flow:
	bash flow/run.sh

flow-png:
	$${PYTHON_EXE:-python3} flow/plot_layout.py build/flow/results/ihp-sg13g2/tcam_wrap/base/6_final.gds doc/plots/flow_layout.png

pending:
	@echo "== signoff/pending: what is not met or not built yet =="
	@cat signoff/pending

signoff:
	@for c in $(CONFIGS); do echo "== signoff run $$c"; $(SIGNOFF) run $$c || exit 1; done

test: generated unit pending layout signoff

# not part of test: CI runs signoff/*.toml only
crossings: layout
	$(SIGNOFF) run crossings/crossings.toml -j 4

# not part of test: the model bench at the slow corner (its parameters drive the sweep), at the
# slow corner's other temperature and at typical (their own transistor delays and parameters),
# then the model alone over the supply and temperature grid (dun_tcam.modelsweep, matplotlib)
MODEL_SWEEP := build/signoff/model-sweep
# The shipped model's rows hold typical defaults, so off tt they miss and signoff exits 1; the
# runs are kept going and the sweep fails if any run left no params.json.
model-sweep: layout
	-$(SIGNOFF) sim signoff/tcam.toml model --corner ss_cold -j 1 --out $(MODEL_SWEEP)/ss_cold
	-$(SIGNOFF) sim signoff/tcam.toml model --corner ss_cold --at temp=85 -j 1 \
	  --out $(MODEL_SWEEP)/ss_cold_85
	$(SIGNOFF) sim signoff/tcam.toml model --corner tt -j 1 --out $(MODEL_SWEEP)/tt
	$(PYTHON) -m dun_tcam.modelsweep --table doc/model_sweep.md \
	  --png doc/plots/model_delay_vs_vt.png \
	  $(MODEL_SWEEP)/ss_cold/spec/model/ss_cold/params.json \
	  $(MODEL_SWEEP)/ss_cold_85/spec/model/*/params.json \
	  $(MODEL_SWEEP)/tt/spec/model/tt/params.json

# not part of test: the plots' runs are the drawn core's, so the layout comes first
plots: layout
	$(PYTHON) tools/plots.py

-include mk/tables.mk

# not part of test: the datasheet's block runs (Datasheet, Pin timing); one signoff sim each
TIMING_RUNS := t_input:ss_cold t_input:ss_hot t_search:ss_cold t_search:ss_hot t_read:ss_cold \
	t_read:ss_hot t_read:ff_hot t_read:ff_cold t_input:tt t_read:tt energy_rw:tt
timing: layout
	@for r in $(TIMING_RUNS); do b=$${r%%:*}; c=$${r##*:}; \
	  echo "== signoff sim characterisation/timing.toml $$b --corner $$c"; \
	  $(SIGNOFF) sim characterisation/timing.toml $$b --corner $$c -j 1 \
	    --out build/signoff/timing-$$b-$$c || exit 1; done
