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

.PHONY: all typ cal test check signoff clean plots

all: build/rtl/duffel_ctrl.vvp

# ngspice's ivlng loads the runtime of the Icarus it was built with, so the first iverilog on PATH must match it
build/rtl/duffel_ctrl.vvp: $(rtl)
	mkdir -p build/rtl
	$(IVERILOG) -g2012 -o $@ $(rtl)

typ: all
	DUFFEL_LAST_CODE=255 signoff sim $(CONFIG) sweep --corner tt --samples 0
	grep -h '^code \|^err_\|^trim_code\|^offset_mute' $(call run_dir,sweep)/tt/command.log

cal: all
	@echo "cal at $(corners), $(if $(SEED),mismatch samples $(SEED)0001 and $(SEED)0002 (seed $(SEED)),no mismatch)"
	signoff sim $(CONFIG) cal --corner $(subst $() ,$(comma),$(corners)) $(samples)

check:
	tclsh tests/run_tests.tcl

signoff: all
	signoff run $(CONFIG) -j $(JOBS)

test: check signoff

clean:
	rm -rf build

comma := ,

# doc/plots/*.png, from the runs of make typ and make cal CORNER=tt
plots:
	tclsh tcl/plots.tcl
