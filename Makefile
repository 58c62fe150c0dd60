# Rapdual: an 8-bit dual-slope housekeeping ADC on SKY130.
#   make convert VIN=0.75   one conversion at tt, transistors + logic in d_cosim; prints code and N2
#   make test               the project's sign-off: each drawn cell, the macro, the converter (CI's command)
#   make layout             every drawn cell's GDS (core, inmux, rstsw, rint, cint) from layout/NAME.tcl
#   make macro              the analog part as one macro: build/rapdual_macro.gds and its LEF abstract
#   make logic              the conversion control's SystemVerilog bench alone
#   make tester             the production test on transistors at the five corners (not part of CI)
#   make trim               the zero trim on transistors at tt, three mismatch samples (not part of CI)
#   make flow               the conversion control through OpenROAD (sky130hd): slack, violations, power

VIN     ?= 0.75
SIGNOFF ?= signoff
CONFIG  := signoff/rapdual.toml
LEAVES  := inmux rstsw rint cint
CELLS_GDS := build/core.gds $(LEAVES:%=build/%.gds)

.PHONY: all convert test logic flow clean

all: build/rapdual_cosim

# The logic as Icarus runs it inside ngspice's d_cosim (benches/convert.sp), with the kit's
# functional model of its clock gate (sky130_fd_sc_hd__dlclkp_1).
HD_VERILOG = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
build/rapdual_cosim: rtl/rapdual_trim.sv rtl/rapdual_ctrl.sv rtl/rapdual_cosim.sv
	@mkdir -p build
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s rapdual_cosim -o $@ $(HD_VERILOG)/primitives.v $(HD_VERILOG)/sky130_fd_sc_hd.v \
	    rtl/rapdual_trim.sv rtl/rapdual_ctrl.sv rtl/rapdual_cosim.sv

convert: build/rapdual_cosim $(CELLS_GDS)
	@mkdir -p build; rm -rf build/convert
	$(SIGNOFF) sim $(CONFIG) convert --corner tt --at vin=$(VIN) --at tm=0 --samples 0 --out build/convert | tee build/convert.log
	@log=$$(ls build/convert/spec/convert/*/run.log 2>/dev/null | head -1); \
	code=$$(sed -n 's/^code = //p' "$$log" 2>/dev/null | head -1); \
	n2=$$(sed -n 's/^n2 = //p' "$$log" 2>/dev/null | head -1); \
	if [ -z "$$code" ] || [ -z "$$n2" ]; then echo "convert: no code (see build/convert.log)"; exit 1; fi; \
	printf 'vin = %s V: code = %.0f, N2 = %.0f\n' "$(VIN)" "$$code" "$$n2"

logic:
	sh tb/run_logic.sh

# The zero trim on transistors at tt (benches/trim.sp, extracted core, logic in d_cosim): a
# calibration, then vin1 = 0.25 V and vin2 = 0.75 V, on three fixed op-amp mismatch samples:
# seeds 60001..60003 (--seed 6), among them 60002 and 60001, the largest offsets of 99 draws
# of this deck (+3.355 and -2.594 mV; note "The zero trim on transistors"). About 30 minutes
# a sample, two at a time.
# Not part of CI. A sample without cal_n0, code_trim_1 or code_trim_2 (an error flagged, a
# failed run) fails the target; the codes themselves are recorded, not judged.
TRIM_SEED ?= 6
TRIM_JOBS ?= 2
.PHONY: trim
trim: build/rapdual_cosim $(CELLS_GDS)
	@mkdir -p build; rm -rf build/trim
	-$(SIGNOFF) sim $(CONFIG) trim --corner tt --samples 3 --seed $(TRIM_SEED) -j $(TRIM_JOBS) --out build/trim > build/trim.log 2>&1
	@rc=0; n=0; for log in build/trim/spec/trim/*/run.log; do \
	  [ -f "$$log" ] || continue; n=$$((n + 1)); \
	  seed=$$(grep -o 'option seed=[0-9]*' $$(dirname $$log)/run.sp | head -1 | cut -d= -f2); \
	  line="seed $$seed:"; \
	  for f in vg_vos_mv cal_n0 cal_count_min cal_count_max cal_us code_1 code_trim_1 count_1 trim_err_1 code_2 code_trim_2 count_2 trim_err_2; do \
	    v=$$(sed -n "s/^$$f = //p" $$log | tail -1); line="$$line $$f=$${v:-none}"; done; \
	  t=$$(sed -n 's/^Total analysis time (seconds) = //p' $$log | tail -1); echo "$$line tran_s=$${t:-none}"; \
	  grep '^trim: .*no code' $$log; \
	  for f in cal_n0 code_trim_1 code_trim_2; do grep -q "^$$f = " $$log || rc=1; done; \
	done; [ $$n -eq 3 ] || { echo "trim: $$n runs under build/trim (expected 3; see build/trim.log)"; rc=1; }; exit $$rc

flow:
	sh flow/run.sh

# The INL/DNL code's short tests, then the sign-offs; each runs even when one before it
# fails, and make fails if any does: each drawn cell alone (signoff/core.toml, signoff/NAME.toml
# for the leaves), the macro (signoff/macro.toml), then the converter with every drawn cell
# extracted (signoff/rapdual.toml).
PYTHON ?= python3
test: build/rapdual_cosim $(CELLS_GDS) build/rapdual_macro.gds build/rapdual_macro.lef
	@echo "== open items (signoff/pending) =="; grep -v '^#' signoff/pending | grep -v '^$$'; echo
	@rc=0; $(PYTHON) -m pytest -q -rxX tests || rc=1; \
	for c in core $(LEAVES) macro; do $(SIGNOFF) run signoff/$$c.toml || rc=1; done; \
	$(SIGNOFF) run $(CONFIG) || rc=1; exit $$rc

# The production test on transistors at the five corners (benches/trim.sp: a calibration's
# 8 test-mode counts, then 0.25 V and 0.75 V judged on code_trim) against tester/windows.csv,
# whose windows come from the model's spreads; report and run time in build/tester/. Not part
# of CI.
TESTER_JOBS ?= 2
.PHONY: tester
tester: build/rapdual_cosim $(CELLS_GDS)
	$(PYTHON) tester/run_tester.py --jobs $(TESTER_JOBS)

clean:
	rm -rf build

# The drawn cells, each from its Magic script through layout/write.tcl (one GDS a Magic run);
# the log goes to build/lay_CELL.log. The macro's script sources every block's.
.PHONY: layout macro
layout: $(CELLS_GDS)
macro: build/rapdual_macro.gds build/rapdual_macro.lef

MAGIC_RC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CORE_TCL = layout/core.tcl layout/bias.tcl layout/opamp.tcl layout/comparator.tcl layout/cmpfilt.tcl
build/core.gds: $(CORE_TCL)
build/rapdual_macro.gds: $(CORE_TCL) $(LEAVES:%=layout/%.tcl)
build/%.gds: layout/%.tcl layout/util.tcl layout/write.tcl
	@mkdir -p build
	CELL=$* magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/write.tcl > build/lay_$*.log 2>&1 || { tail -20 build/lay_$*.log; exit 1; }

# The macro's LEF abstract (Magic's lef write: pins, and obstructions over the rest), built, not
# committed.
build/rapdual_macro.lef: build/rapdual_macro.gds layout/lef.tcl
	CELL=rapdual_macro magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/lef.tcl > build/lef_rapdual_macro.log 2>&1 || { tail -20 build/lef_rapdual_macro.log; exit 1; }
	@test -s $@ || { echo "no LEF written (see build/lef_rapdual_macro.log)"; exit 1; }

# The layout pictures for the datasheet, from the GDS (KLayout in batch): blocks named, scale bar.
PYTHON_EXE ?= python3
doc/core-layout.png: build/core.gds layout/png.py
	$(PYTHON_EXE) layout/png.py build/core.gds core $@
doc/macro-layout.png: build/rapdual_macro.gds layout/png.py
	$(PYTHON_EXE) layout/png.py build/rapdual_macro.gds rapdual_macro $@ 800
