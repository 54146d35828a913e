CONFIG := signoff/duffel.toml
CORNER ?= tt
SEED ?=
JOBS ?= $(shell nproc)
IVERILOG ?= iverilog

corners_tt := tt
corners_ss := ss_cold ss_hot
corners_ff := ff_hot
corners = $(if $(corners_$(CORNER)),$(corners_$(CORNER)),$(CORNER))
samples = $(if $(SEED),--samples 2 --seed $(SEED),--samples 0)

rtl := rtl/duffel_decode.sv rtl/duffel_ctrl.sv rtl/duffel_ctrl_cosim.sv
run_dir = build/signoff/duffel.sim.$(1)/spec/$(1)

.PHONY: all typ cal click click-full test check signoff clean plots layout sweep-agree sweep-full signoff-models signoff-attenuator model cal-record flow

all: build/rtl/duffel_ctrl.vvp

# Every simulation of the whole circuit reads the attenuator's extracted layout, so the targets that
# simulate build the GDS first.
gds := build/layout/attenuator.gds

# ngspice's ivlng loads the runtime of the Icarus it was built with, so the first iverilog on PATH must match it
build/rtl/duffel_ctrl.vvp: $(rtl)
	mkdir -p build/rtl
	$(IVERILOG) -g2012 -o $@ $(rtl)

typ: all $(gds)
	DUFFEL_LAST_CODE=255 signoff sim $(CONFIG) sweep --corner tt --samples 0
	grep -h '^code \|^err_\|^trim_code\|^offset_mute' $(call run_dir,sweep)/tt/command.log

cal: all $(gds)
	@echo "cal at $(corners), $(if $(SEED),mismatch samples $(SEED)0001 and $(SEED)0002 (seed $(SEED)),no mismatch)"
	signoff sim $(CONFIG) cal --corner $(subst $() ,$(comma),$(corners)) $(samples)

click: all $(gds)
	signoff sim $(CONFIG) click --corner $(subst $() ,$(comma),$(corners)) $(samples)
	@grep '^step \|^worst step\|^click_\|^recal_click\|^offset_before' $(call run_dir,click)/*/command.log

# the whole click set of bench/click_full.txt at the four corners, nominal, summarised in
# doc/click_full.md; gates nothing (CI's click row takes the steps of bench/click_sequence.txt)
click-full: all $(gds)
	commit=$$(git rev-parse --short HEAD); \
	DUFFEL_CLICK_FILE=$(CURDIR)/bench/click_full.txt signoff sim $(CONFIG) click --corner tt,ss_cold,ss_hot,ff_hot -j $(JOBS) > build/click_full.log; \
	status=$$?; \
	tclsh bench/click_full.tcl build/signoff/duffel.sim.click/spec $$commit > build/click_full.md && mv build/click_full.md doc/click_full.md && exit $$status

# codes 0 to 255 at every corner over 25 mismatch seeds, summarised in doc/sweep_full.md; gates nothing
# The summaries are written in build first, because an open doc file would read as an uncommitted change.
FULL_SEED ?= 7
sweep-full: all $(gds)
	DUFFEL_LAST_CODE=255 signoff sim $(CONFIG) sweep --corner tt,ss_cold,ss_hot,ff_hot --samples 25 --seed $(FULL_SEED) -j $(JOBS) > build/sweep_full.log; \
	status=$$?; \
	tclsh bench/sweep_full.tcl build/signoff/duffel.sim.sweep/spec $(FULL_SEED) > build/sweep_full.md && mv build/sweep_full.md doc/sweep_full.md && exit $$status

# the model fitted from the block benches at tt, against the transistor sweep of codes 0 to 127
model: $(gds)
	signoff sim $(CONFIG) model --corner tt --samples 0
	@grep -h '^rho_\|^full_scale\|^offset_before\|^trim_lsb\|^tau\|^cmp_offset\|^model_\|^code \|^agree_db' $(call run_dir,model)/tt/command.log

# residual offset of the model's calibration over 1000 mismatch draws a corner, summarised in
# doc/cal_record.md; the spread comes from the block benches' own mismatch samples, and it gates nothing
RECORD_SEED ?= 11
cal-record: $(gds)
	signoff sim record/spread.toml amp --corner tt,ss_cold,ss_hot,ff_hot --samples 20 --seed $(RECORD_SEED) -j $(JOBS)
	signoff sim record/spread.toml cmp_offset --corner tt,ss_cold,ss_hot,ff_hot --samples 20 --seed $$(($(RECORD_SEED) + 1)) -j $(JOBS)
	signoff sim record/spread.toml cmp --corner tt,ss_cold,ss_hot,ff_hot --samples 0 -j $(JOBS)
	tclsh bench/cal_record.tcl build/signoff $(RECORD_SEED) > build/cal_record.md
	mv build/cal_record.md doc/cal_record.md

# the controller through the stock OpenROAD flow (sky130hd), then OpenSTA at the slow and fast corners
flow:
	tclsh flow/run.tcl

# the sweep of make typ against plain operating points at codes 0, 32, 63, 64, 127, 128 and 191
sweep-agree:
	tclsh bench/sweep_agree.tcl

check:
	tclsh tests/run_tests.tcl

# both configurations at once, each printed whole when it ends
signoff: all $(gds)
	$(MAKE) -j2 -Otarget signoff-attenuator signoff-models

signoff-models:
	signoff run $(CONFIG) -j $(JOBS)

signoff-attenuator:
	signoff run signoff/attenuator.toml -j 2

test: check signoff

# attenuator drawn by its script, then its own sign-off (DRC, LVS, extraction, division row)
build/layout/attenuator.gds: layout/attenuator.tcl tcl/netlist.tcl spice/attenuator.spice
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/attenuator.tcl < /dev/null > build/layout/attenuator.log
	test -s $@

layout: $(gds)
	signoff run signoff/attenuator.toml -j 3

clean:
	rm -rf build

comma := ,

# doc/plots/*.png from the nominal sweep, cal, click, psrr and loop runs and from build/layout/attenuator.gds, with the
# runs taken from signoff sim, or from RUNS/BENCH/CORNER when RUNS is set (build/signoff/duffel/spec for a whole run)
RUNS ?=
plots:
	tclsh tcl/plots.tcl $(RUNS)
	klayout -b -r layout/render.py

# once, outside CI: the blocks' short benches between the sign-off corners
.PHONY: crossings
crossings:
	signoff run crossings/duffel_crossings.toml -j 2
