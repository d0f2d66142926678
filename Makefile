# Numrex SPDT T/R switch

CONFIG  := signoff/spdt.toml
BENCHES := sparam p1db hold switching idle function dcbias hotswitch device
CORNER  := tt

.PHONY: all sim test unit model-test model-parameters signoff pending crossings iso-terms clean layout-driver layout layout-top

all: sim

# every bench of the whole switch at one corner, then the results table
sim:
	@set -e; for bench in $(BENCHES); do \
	    signoff sim $(CONFIG) $$bench --corner $(CORNER) --samples 0; \
	done
	@echo; echo "Results at $(CORNER), extracted layout:"; \
	echo "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"; \
	echo "|---|---|---|---|---|---|---|---|"; \
	for bench in $(BENCHES); do \
	    tail -n +3 build/signoff/spdt.sim.$$bench/spec/table.md; \
	done

# the crossings of the ranges that no sign-off corner takes, once outside CI
CROSSINGS := ss_cold_res_low,ff_hot_res_high,ss_hot_res_low,ff_hv_hot_res_high,ff_hv_hot_res_low,ff_hv_cold_res_high,ff_hv_cold_res_low
CROSSING_BENCHES := sparam dcbias p1db switching function idle
CROSSING_JOBS := 4

crossings:
	signoff sim sweeps/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 -j $(CROSSING_JOBS) --out build/crossings
	@echo; cat build/crossings/spec/table.md

# isolation's budget terms at every corner, on the circuit files and on the drawn core
ISO_CORNERS := tt,ss_hot,ss_cold,ff_hot

iso-terms:
	signoff sim sweeps/iso_terms_schematic.toml iso_terms --corner $(ISO_CORNERS) --samples 0 -j 1 --out build/iso_terms_schematic
	signoff sim sweeps/iso_terms.toml iso_terms --corner $(ISO_CORNERS) --samples 0 -j 1 --out build/iso_terms

# the control driver's GDS, drawn by Magic from the schematic's sizes
layout-driver:
	@mkdir -p build/layout
	rm -f build/layout/ctrl_driver.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/ctrl_driver.tcl < /dev/null > build/layout/ctrl_driver.log 2>&1 \
	    || { tail -n 3 build/layout/ctrl_driver.log; false; }
	@grep "^ctrl_driver:" build/layout/ctrl_driver.log
	@test -s build/layout/ctrl_driver.gds

# the switch core's GDS, its LVS view of the circuit files without the junction diodes, and
# the merged form of Magic's RC extraction that the benches read
CORE_CIRCUITS := circuits/sw_core.spice circuits/tx_series.spice circuits/rx_series.spice circuits/tx_shunt.spice circuits/rx_shunt.spice

layout: layout-driver
	@mkdir -p build/layout
	rm -f build/layout/sw_core.gds build/layout/sw_core.cdl build/layout/sw_core_merged.spice
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/sw_core.tcl < /dev/null > build/layout/sw_core.log 2>&1 \
	    || { tail -n 3 build/layout/sw_core.log; false; }
	@grep "^sw_core:" build/layout/sw_core.log
	@test -s build/layout/sw_core.gds
	tclsh layout/lvs_view.tcl build/layout/sw_core.cdl $(CORE_CIRCUITS)
	signoff extract signoff/sw_core.toml -D extracted= -j 1 --to build/layout/magic --out build/layout/extract
	tclsh layout/merge_fingers.tcl build/layout/magic/sw_core.spice build/layout/sw_core_merged.spice

# the whole switch: both blocks placed and wired, and its LVS view
layout-top: layout
	rm -f build/layout/spdt.gds build/layout/spdt.cdl
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/spdt.tcl < /dev/null > build/layout/spdt.log 2>&1 \
	    || { tail -n 3 build/layout/spdt.log; false; }
	@grep "^spdt:" build/layout/spdt.log
	@test -s build/layout/spdt.gds
	tclsh layout/lvs_view.tcl build/layout/spdt.cdl build/layout/sw_core.cdl circuits/ctrl_driver.spice circuits/spdt.spice
	signoff extract signoff/spdt_top.toml -D extracted= -j 1 --to build/layout/top_magic --out build/layout/top_extract
	tclsh layout/merge_fingers.tcl build/layout/top_magic/spdt.spice build/layout/spdt_merged.spice

# the switch's benches and every configuration read the drawn blocks
sim crossings iso-terms: layout
signoff: layout-top

unit:
	tclsh tests/all.tcl

# the envelope model's own testbench on round test parameters, and the typical set compiled
model-test:
	@mkdir -p build/model
	iverilog -g2012 -o build/model/spdt_tb tests/cases/spdt_parameters.sv models/spdt.sv models/spdt_tb.sv
	vvp -n build/model/spdt_tb
	iverilog -g2012 -o build/model/spdt_sweep models/spdt_parameters.sv models/spdt.sv models/spdt_sweep.sv

# the typical parameter set beside the model, written by the model bench at tt
model-parameters: layout
	signoff sim $(CONFIG) model --corner tt --samples 0 -j 1 --out build/model/tt
	cp build/model/tt/spec/model/tt/spdt_parameters.sv models/spdt_parameters.sv

signoff:
	@set -e; for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue;; esac; \
	    signoff run $$config; \
	done

pending:
	@echo "signoff/pending:"; cat signoff/pending

test: unit model-test signoff pending

clean:
	rm -rf build
