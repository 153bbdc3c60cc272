# =============================================================================
# Makefile : HACBOR benches, tests and sign-off
# =============================================================================
CONFIG  ?= signoff/hacbor.toml
CORNER  ?= tt
PYTHON  ?= python3
SIGNOFF ?= signoff
REVIEW  := review_power_order review_vref_absent review_vref_late review_vref_ok \
           review_latch_state review_tm_exit review_tm_exit_near review_force review_lag

.PHONY: all ramps test unit signoff pending review bench layout plots margins crossings \
        model-sweep clean

# drawn blocks into build/layout, and their pictures
MAGIC     ?= magic
MAGICRC   ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3
BLOCKS    ?= hacbor_amp hacbor_bias hacbor_hyst hacbor_divider hacbor_tsw
DRAWN     := $(BLOCKS:%=build/layout/%.gds)

# whole circuit at typical, on the drawn blocks
all: ramps

ramps: $(DRAWN)
	$(SIGNOFF) sim $(CONFIG) ramp_slow --corner tt
	$(SIGNOFF) sim $(CONFIG) ramp_fast --corner tt

$(DRAWN) &: layout/*.tcl
	$(MAKE) --no-print-directory layout

layout:
	rm -rf build/layout
	BLOCKS="$(BLOCKS)" $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/hacbor_layout.tcl </dev/null
	@for cell in $(BLOCKS); do \
	    test -s build/layout/$$cell.gds || { echo "layout: $$cell.gds was not written" >&2; exit 1; }; done

# datasheet curves from the last whole run and model sweep, and layout pictures
plots: layout
	$(PYTHON) -m pip install -q --disable-pip-version-check matplotlib
	$(PYTHON) scripts/plot_datasheet.py
	$(PYTHON_EXE) scripts/render_layout.py $(BLOCKS)

# controller image for the d_cosim bench
COSIM := build/cosim/hacbor_tmctl
$(COSIM): rtl/hacbor_tmctl.sv tb/hacbor_tmctl_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s hacbor_tmctl_cosim -o $@ tb/hacbor_tmctl_cosim.sv rtl/hacbor_tmctl.sv

# unit tests, whole sign-off of every configuration, open items
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
test: unit layout $(COSIM)
	@status=0; for config in $(CONFIGS); do \
	    $(SIGNOFF) run $$config || status=1; done; \
	$(MAKE) --no-print-directory pending; exit $$status

unit:
	$(PYTHON) -m pytest -q tests

signoff: $(COSIM)
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@grep -vE '^\s*(#|$$)' signoff/pending

# design-review benches at typical
review:
	@for bench in $(REVIEW); do $(SIGNOFF) sim $(CONFIG) $$bench --corner tt || exit 1; done

bench: $(COSIM)
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# trimmed error of 10,000 drawn dies on the model, after a whole run
model-sweep:
	$(PYTHON) scripts/model_sweep.py

# headroom and crossed corners, outside CI
CROSSINGS := crossings/hacbor_crossings.toml
CORNERS   := tt ss_cold ff_hot ss_cold_hi ff_hot_lo ss_cold_rlo ff_hot_rhi ss_hot_rlo
BLOCK_BENCHES := startup follower resp hyst_switch divider_steps review_vref_ok \
                 supply_step vdda_dip vdda_decay tsw_ron vmon_trip ramp_fast
margins:
	@for corner in $(CORNERS); do \
	    $(SIGNOFF) sim $(CROSSINGS) margins --corner $$corner --schematic \
	        --out build/margins/$$corner || exit 1; done

crossings:
	@for bench in $(BLOCK_BENCHES); do for corner in $(CORNERS); do \
	    $(SIGNOFF) sim $(CROSSINGS) $$bench --corner $$corner \
	        --out build/crossings/$$bench/$$corner || echo "$$bench $$corner: failed"; \
	done; done

clean:
	rm -rf build
