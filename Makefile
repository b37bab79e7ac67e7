# =============================================================================
# Makefile   build, benches and tests of Lemqa
# =============================================================================

TCLSH    ?= tclsh
IVERILOG ?= iverilog
SIGNOFF  ?= signoff
CONFIG   := signoff/lemqa.toml
CORNER   ?= tt

SPICE    := $(wildcard spice/*.sp)

BUILT := build/rtl/lemqa_cal.vvp \
         build/stimulus/proof_rf.inc \
         build/stimulus/openloop_rf.inc \
         build/stimulus/main_rf.inc \
         build/stimulus/fast_rf.inc \
         build/stimulus/compress_rf.inc \
         build/stimulus/rest_rf.inc \
         build/probes/vce_save.inc \
         build/layout/lemqa_core.gds \
         build/lvs/sro_pair.sp build/lvs/injection_balun.sp build/lvs/tail_dac.sp

.PHONY: all test check-measure signoff bench plots clean check-logic-timing layout layout-png

all: $(BUILT)

# -----------------------------------------------------------------------------
# Generated from source
# -----------------------------------------------------------------------------

build/rtl/lemqa_cal.vvp: rtl/lemqa_cal.sv
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -o $@ $<

# quench period of each bench's schedule
PERIOD_proof    := 1e-9
PERIOD_openloop := 1e-9
PERIOD_main     := 1e-9
PERIOD_fast     := 0.5e-9
PERIOD_compress := 1e-9
PERIOD_rest     := 1e-9

build/stimulus/%_rf.inc: bench/tools/stimulus.tcl bench/schedule.tcl
	@mkdir -p $(dir $@)
	$(TCLSH) bench/tools/stimulus.tcl $* $(PERIOD_$*) 60e9 $@

build/probes/vce_save.inc: bench/tools/vce_probes.tcl $(SPICE)
	$(TCLSH) bench/tools/vce_probes.tcl lemqa xdut build/probes $(SPICE)

# -----------------------------------------------------------------------------
# Drawn core
# -----------------------------------------------------------------------------
# The kit's multi-emitter npn13G2 cells come from its KLayout PCells, the rest
# from Magic; the rppd marker that Magic leaves out is added to the GDS.

MAGIC     ?= magic
KLAYOUT   ?= klayout
PYTHON_EXE ?= python3
MAGICRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/lemqa_core.gds build/lvs/sro_pair.sp build/lvs/injection_balun.sp build/lvs/tail_dac.sp

# The drawn blocks without their estimated wire loads, for LVS: the
# extraction takes their place, and LVS refuses ideal capacitors.
build/lvs/%.sp: spice/%.sp
	@mkdir -p $(dir $@)
	grep -v cparasitic $< > $@

build/layout/lemqa_core.gds: layout/lemqa_core.tcl layout/kit_devices.py layout/extblock.py
	@mkdir -p $(dir $@)
	$(KLAYOUT) -zz -r layout/kit_devices.py -rd out=build/layout/kit_devices.gds
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/lemqa_core.tcl build/layout > build/layout/magic.log 2>&1
	$(PYTHON_EXE) layout/extblock.py $@

layout-png: build/layout/lemqa_core.gds
	$(PYTHON_EXE) layout/render.py $< doc/plots/lemqa_core_layout.png

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------

check-measure:
	$(TCLSH) tests/run_tests.tcl

signoff: all
	$(SIGNOFF) run $(CONFIG)

# every configuration in signoff/: the receiver and the drawn core
test: all
	$(TCLSH) tests/run_all.tcl

bench: all
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

plots: all
	$(TCLSH) doc/plots/make_plots.tcl

clean:
	rm -rf build

# -----------------------------------------------------------------------------
# Quick timing of the logic before the flow exists (not part of the sign-off);
# 1 GHz is binding, 2 GHz serves the stretch row of the fast bench
# -----------------------------------------------------------------------------

check-logic-timing:
	@mkdir -p build/check
	cp $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib build/check/slow.lib
	TMPDIR=/tmp yosys -q -s rtl/check/lemqa_cal_slow.ys
	sta -no_splash -exit rtl/check/lemqa_cal_slow.tcl
