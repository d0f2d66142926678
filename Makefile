# Numrex SPDT T/R switch

CONFIG  := signoff/spdt.toml
BENCHES := sparam p1db hold switching idle function dcbias hotswitch device
CORNER  := tt
JOBS    := $(shell nproc)
comma   := ,

.PHONY: all sim test unit model-test model-speed model-parameters model-parameters-dpdt signoff pending touchstone touchstone-check crossings esd hbm ant-mismatch iso-terms dpdt-terms datasheet clean layout-driver layout layout-top layout-dpdt-driver layout-dpdt layout-dpdt-top rx-wiring matched-hot match-plot

all: sim

# every bench of the whole switch at one corner, on every core, then the results table
sim:
	signoff sim $(CONFIG) $(BENCHES) --corner $(CORNER) --samples 0 -j $(JOBS) --out build/sim
	@echo; echo "Results at $(CORNER), extracted layout:"; cat build/sim/spec/table.md

# the crossings of the ranges that no sign-off corner takes, once outside CI
CROSSINGS := ss_cold_res_low,ff_hot_res_high,ss_hot_res_low,ff_hv_hot_res_high,ff_hv_hot_res_low,ff_hv_cold_res_high,ff_hv_cold_res_low
CROSSING_BENCHES := sparam dcbias p1db switching function idle
CROSSING_JOBS := $(JOBS)

DPDT_CROSSING_BENCHES := dpdt_sparam dpdt_dcbias dpdt_switching dpdt_gates dpdt_function dpdt_idle

crossings:
	signoff sim sweeps/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 -j $(CROSSING_JOBS) --out build/crossings
	@echo; cat build/crossings/spec/table.md
	signoff sim sweeps/dpdt_crossings.toml $(DPDT_CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 -j $(CROSSING_JOBS) --out build/dpdt_crossings
	@echo; cat build/dpdt_crossings/spec/table.md
	signoff sim sweeps/dpdt_crossings.toml dpdt_p1db --corner $(CROSSINGS) --at sel=0,1 --samples 0 -j $(CROSSING_JOBS) --out build/dpdt_crossings_p1db
	@echo; cat build/dpdt_crossings_p1db/spec/table.md

# the compression point at the pin with three kit diodes each way at ANT, where it is least
esd: layout
	signoff sim sweeps/esd.toml esd_p1db --corner ff_hot,ss_cold --samples 0 -j 2 --out build/esd
	@echo; cat build/esd/spec/table.md

# the matched configurations at 85 C with the coil's series resistance 23 % up, once outside CI
matched-hot: layout layout-dpdt-driver
	signoff sim sweeps/spdt_matched_hot.toml spdt_matched_sparam spdt_matched_p1db spdt_matched_dcbias --corner ss_hot_coil,ff_hot_coil --samples 0 -j $(JOBS) --out build/matched_hot/spdt
	@echo; cat build/matched_hot/spdt/spec/table.md
	signoff sim sweeps/dpdt_matched_hot.toml dpdt_matched_sparam dpdt_matched_p1db dpdt_matched_dcbias --corner ss_hot_coil,ff_hot_coil --samples 0 -j $(JOBS) --out build/matched_hot/dpdt
	@echo; cat build/matched_hot/dpdt/spec/table.md

# ruggedness estimates on the drawn cores with the schematic match (doc/ruggedness.md): an HBM
# strike at ANT and ANT1 at tt, each protection, polarity and supply; then 15 dBm into a 3:1
# antenna at eight phases and the matched reference, every TX state, at every corner
# The benches take each device's terminal nets from build/probes, written with the merged cores.
RUGGED_CORNERS := tt,ss_hot,ss_cold,ff_hot
RUGGED_PHASES := 0,45,90,135,180,225,270,315
RUGGED_JOBS := 2
HBM_CASES := --at protection=0,1 --at polarity=1,-1 --at powered=0,1

hbm: layout layout-dpdt layout-dpdt-driver
	signoff sim sweeps/ruggedness.toml hbm --corner tt $(HBM_CASES) --samples 0 -j $(RUGGED_JOBS) --out build/hbm/spdt
	signoff sim sweeps/dpdt_ruggedness.toml dpdt_hbm --corner tt $(HBM_CASES) --samples 0 -j $(RUGGED_JOBS) --out build/hbm/dpdt
	@echo; echo "SPDT, strike at ANT, tt:"; tclsh meas/ruggedness_table.tcl hbm --runs build/hbm/spdt/spec/hbm
	@echo; echo "DPDT, strike at ANT1, tt:"; tclsh meas/ruggedness_table.tcl hbm --runs build/hbm/dpdt/spec/dpdt_hbm

ant-mismatch: layout layout-dpdt layout-dpdt-driver
	signoff sim sweeps/ruggedness.toml ant_mismatch --corner $(RUGGED_CORNERS) --at gamma=0 --samples 0 -j $(RUGGED_JOBS) --out build/ant_mismatch/spdt_matched
	signoff sim sweeps/ruggedness.toml ant_mismatch --corner $(RUGGED_CORNERS) --at phase=$(RUGGED_PHASES) --samples 0 -j $(RUGGED_JOBS) --out build/ant_mismatch/spdt
	signoff sim sweeps/dpdt_ruggedness.toml dpdt_ant_mismatch --corner $(RUGGED_CORNERS) --at sel=0,1 --at gamma=0 --samples 0 -j $(RUGGED_JOBS) --out build/ant_mismatch/dpdt_matched
	signoff sim sweeps/dpdt_ruggedness.toml dpdt_ant_mismatch --corner $(RUGGED_CORNERS) --at sel=0,1 --at phase=$(RUGGED_PHASES) --samples 0 -j $(RUGGED_JOBS) --out build/ant_mismatch/dpdt
	@echo; echo "SPDT, TX mode:"; tclsh meas/ruggedness_table.tcl mismatch --matched build/ant_mismatch/spdt_matched/spec/ant_mismatch \
	    --runs build/ant_mismatch/spdt/spec/ant_mismatch --corners $(RUGGED_CORNERS) --phases $(RUGGED_PHASES)
	@echo; echo "DPDT, tx1 and tx2:"; tclsh meas/ruggedness_table.tcl mismatch --matched build/ant_mismatch/dpdt_matched/spec/dpdt_ant_mismatch \
	    --runs build/ant_mismatch/dpdt/spec/dpdt_ant_mismatch --corners $(RUGGED_CORNERS) --phases $(RUGGED_PHASES)

# isolation's budget terms at every corner, on the circuit files and on the drawn core
ISO_CORNERS := tt,ss_hot,ss_cold,ff_hot

iso-terms:
	signoff sim sweeps/iso_terms_schematic.toml iso_terms --corner $(ISO_CORNERS) --samples 0 -j 1 --out build/iso_terms_schematic
	signoff sim sweeps/iso_terms.toml iso_terms --corner $(ISO_CORNERS) --samples 0 -j 1 --out build/iso_terms

# the DPDT's insertion loss and isolation split into their budget terms at every corner, on the
# circuit files and on the drawn core and decoder, then each run's figures corner by corner
DPDT_TERMS_CORNERS := tt,ss_hot,ss_cold,ff_hot

dpdt-terms:
	signoff sim sweeps/dpdt_terms_schematic.toml dpdt_terms --corner $(DPDT_TERMS_CORNERS) --samples 0 -j 2 --out build/dpdt_terms_schematic
	signoff sim sweeps/dpdt_terms.toml dpdt_terms --corner $(DPDT_TERMS_CORNERS) --samples 0 -j 2 --out build/dpdt_terms
	@for run in dpdt_terms_schematic dpdt_terms; do \
	    echo; echo "build/$$run:"; \
	    awk -v corners=$(DPDT_TERMS_CORNERS) ' \
	        FNR == 1 { run++ } \
	        /^[a-z][a-z0-9_]* = / { if (run == 1) name[++count] = $$1; value[$$1, run] = $$3; seen[run]++ } \
	        END { \
	            total = split(corners, corner, ","); \
	            if (run != total || count == 0) { print "dpdt-terms: " run " of " total " runs read, " count " figures"; exit 1 } \
	            for (c = 1; c <= total; c++) if (seen[c] != count) { print "dpdt-terms: " seen[c] " figures at " corner[c] ", " count " at " corner[1]; exit 1 } \
	            line = "| figure |"; rule = "|---|"; \
	            for (c = 1; c <= total; c++) { line = line " " corner[c] " |"; rule = rule "---|" } \
	            print line; print rule; \
	            for (f = 1; f <= count; f++) { \
	                line = "| " name[f] " |"; \
	                for (c = 1; c <= total; c++) { \
	                    if (value[name[f], c] !~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$$/) { \
	                        print "dpdt-terms: " name[f] " at " corner[c] " reads \"" value[name[f], c] "\""; exit 1 } \
	                    line = line " " value[name[f], c] " |" } \
	                print line } }' \
	        $(foreach corner,$(subst $(comma), ,$(DPDT_TERMS_CORNERS)),build/$$run/spec/dpdt_terms/$(corner)/run.log) || exit 1; \
	done

# each wiring group's share of the RX-mode insertion loss: one sparam run at ss_hot on a copy of
# the merged core with that group shorted or removed (sweeps/rx_wiring.tcl)
rx-wiring: layout
	tclsh sweeps/rx_wiring.tcl build/layout/sw_core_merged.spice build/rx_wiring ss_hot

# Touchstone files of both products, every state at every corner, from the S-parameter benches
# on the drawn blocks, then read back against the figures that the same runs printed
TOUCHSTONE := build/touchstone
TOUCHSTONE_CORNERS := tt,ss_hot,ss_cold,ff_hot
TOUCHSTONE_JOBS := $(JOBS)
TOUCHSTONE_COMMIT = $(shell git describe --always --dirty 2>/dev/null || echo unknown)

touchstone: layout layout-dpdt-driver
	rm -rf $(TOUCHSTONE)
	signoff sim signoff/spdt.toml sparam --corner $(TOUCHSTONE_CORNERS) --samples 0 -j $(TOUCHSTONE_JOBS) --out $(TOUCHSTONE)/runs/spdt
	signoff sim signoff/dpdt.toml dpdt_sparam --corner $(TOUCHSTONE_CORNERS) --samples 0 -j $(TOUCHSTONE_JOBS) --out $(TOUCHSTONE)/runs/dpdt
	tclsh meas/touchstone_write.tcl spdt $(TOUCHSTONE)/runs/spdt $(TOUCHSTONE) $(TOUCHSTONE_CORNERS) $(TOUCHSTONE_COMMIT)
	tclsh meas/touchstone_write.tcl dpdt $(TOUCHSTONE)/runs/dpdt $(TOUCHSTONE) $(TOUCHSTONE_CORNERS) $(TOUCHSTONE_COMMIT)

touchstone-check: touchstone
	tclsh tests/touchstone_check.tcl $(TOUCHSTONE) $(TOUCHSTONE_CORNERS)

# the datasheet's runs, its summary table and plots, on the drawn blocks
DATASHEET := build/datasheet
DATASHEET_CONFIG := sweeps/datasheet.toml
DATASHEET_CORNERS := tt,ss_hot,ss_cold,ff_hot
DATASHEET_BENCHES := band harmonics noise hotswitch
DATASHEET_JOBS := 2
PYTHON := build/venv/bin/python
DPDT_DATASHEET_CONFIG := sweeps/dpdt_datasheet.toml
# dpdt_model, the DPDT's own model bench, prints the model and transistor curves for the gain plot
DPDT_DATASHEET_BENCHES := dpdt_band dpdt_harmonics dpdt_noise dpdt_hotswitch dpdt_model

build/venv/plot.done:
	python3 -m venv build/venv
	build/venv/bin/pip install matplotlib klayout
	touch $@

# the antenna port's return loss with and without the coil at every corner, both switches
match-plot: build/venv/plot.done
	signoff sim signoff/spdt_matched.toml spdt_matched_sparam --corner $(DATASHEET_CORNERS) --samples 0 -j $(DATASHEET_JOBS) --out $(DATASHEET)/spdt_matched_sparam
	signoff sim signoff/dpdt_matched.toml dpdt_matched_sparam --corner $(DATASHEET_CORNERS) --samples 0 -j $(DATASHEET_JOBS) --out $(DATASHEET)/dpdt_matched_sparam
	$(PYTHON) datasheet/match_rl.py $(DATASHEET)/spdt_matched_sparam/spec/spdt_matched_sparam $(DATASHEET)/dpdt_matched_sparam/spec/dpdt_matched_sparam doc/match_rl.png

datasheet: build/venv/plot.done match-plot
	@mkdir -p $(DATASHEET)
	@set -e; for bench in $(DATASHEET_BENCHES); do \
	    echo "signoff sim $(DATASHEET_CONFIG) $$bench --corner $(DATASHEET_CORNERS)"; \
	    signoff sim $(DATASHEET_CONFIG) $$bench --corner $(DATASHEET_CORNERS) --samples 0 -j $(DATASHEET_JOBS) \
	        --out $(DATASHEET)/$$bench > $(DATASHEET)/$$bench.log 2>&1 \
	        || { cat $(DATASHEET)/$$bench.log; false; }; \
	    cat $(DATASHEET)/$$bench.log; \
	done
	@echo "signoff sim $(DATASHEET_CONFIG) switching --corner ss_cold"
	@signoff sim $(DATASHEET_CONFIG) switching --corner ss_cold --samples 0 -j 1 \
	    --out $(DATASHEET)/switching > $(DATASHEET)/switching.log 2>&1 \
	    || { cat $(DATASHEET)/switching.log; false; }
	@cat $(DATASHEET)/switching.log
	@echo "signoff sim $(CONFIG) model --corner $(DATASHEET_CORNERS)"
	@signoff sim $(CONFIG) model --corner $(DATASHEET_CORNERS) --samples 0 -j $(DATASHEET_JOBS) \
	    --out $(DATASHEET)/model > $(DATASHEET)/model.log 2>&1 \
	    || { cat $(DATASHEET)/model.log; false; }
	@cat $(DATASHEET)/model.log
	$(PYTHON) datasheet/band.py $(DATASHEET)/band/spec/band doc/band.png
	$(PYTHON) datasheet/switching.py $(DATASHEET)/switching/spec/switching/ss_cold/switching.dat doc/switching.png \
	    --title "MODE toggled at ss_cold, 0 dBm tones, extracted"
	$(PYTHON) datasheet/gain.py doc/gain.png $(foreach corner,$(subst $(comma), ,$(DATASHEET_CORNERS)),$(DATASHEET)/model/spec/model/$(corner))
	$(PYTHON) layout/plot.py build/layout/spdt.gds doc/spdt.png
	python3 datasheet/summary.py $(DATASHEET) $(DATASHEET)/summary.md $(DATASHEET_BENCHES) switching model
	@set -e; for bench in $(DPDT_DATASHEET_BENCHES); do \
	    echo "signoff sim $(DPDT_DATASHEET_CONFIG) $$bench --corner $(DATASHEET_CORNERS)"; \
	    signoff sim $(DPDT_DATASHEET_CONFIG) $$bench --corner $(DATASHEET_CORNERS) --samples 0 -j $(DATASHEET_JOBS) \
	        --out $(DATASHEET)/$$bench > $(DATASHEET)/$$bench.log 2>&1 \
	        || { cat $(DATASHEET)/$$bench.log; false; }; \
	    cat $(DATASHEET)/$$bench.log; \
	done
	@echo "signoff sim $(DPDT_DATASHEET_CONFIG) dpdt_switching --corner ss_cold"
	@signoff sim $(DPDT_DATASHEET_CONFIG) dpdt_switching --corner ss_cold --samples 0 -j 1 \
	    --out $(DATASHEET)/dpdt_switching > $(DATASHEET)/dpdt_switching.log 2>&1 \
	    || { cat $(DATASHEET)/dpdt_switching.log; false; }
	@cat $(DATASHEET)/dpdt_switching.log
	$(PYTHON) datasheet/dpdt_band.py $(DATASHEET)/dpdt_band/spec/dpdt_band doc/dpdt_band.png
	$(PYTHON) datasheet/dpdt_switching.py $(DATASHEET)/dpdt_switching/spec/dpdt_switching/ss_cold/dpdt_switching.dat \
	    doc/dpdt_switching.png --title "SEL toggled at ss_cold, 0 dBm tones, extracted"
	$(PYTHON) datasheet/gain.py doc/dpdt_gain.png --points --transistors am_am_transistors_ant1.dat \
	    $(foreach corner,$(subst $(comma), ,$(DATASHEET_CORNERS)),$(DATASHEET)/dpdt_model/spec/dpdt_model/$(corner))
	$(PYTHON) layout/plot.py build/layout/dpdt.gds doc/dpdt.png
	python3 datasheet/summary.py $(DATASHEET) $(DATASHEET)/dpdt_summary.md $(DPDT_DATASHEET_BENCHES) dpdt_switching

# the control driver's GDS, drawn by Magic from the schematic's sizes
layout-driver:
	@mkdir -p build/layout
	rm -f build/layout/ctrl_driver.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/ctrl_driver.tcl < /dev/null > build/layout/ctrl_driver.log 2>&1 \
	    || { tail -n 3 build/layout/ctrl_driver.log; false; }
	@grep "^ctrl_driver:" build/layout/ctrl_driver.log
	@test -s build/layout/ctrl_driver.gds

# the DPDT decoder's GDS, drawn by Magic from the schematic's sizes and nets, and for the DPDT's
# benches a merged form of its RC extraction with ideal supplies: Magic splits the rails and
# guard rings into 3,894 of its 4,530 wiring resistors, which slow every transient (doc/layout.md)
layout-dpdt-driver: layout-dpdt
	@mkdir -p build/layout
	rm -f build/layout/dpdt_driver.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/dpdt_driver.tcl < /dev/null > build/layout/dpdt_driver.log 2>&1 \
	    || { tail -n 3 build/layout/dpdt_driver.log; false; }
	@grep "^dpdt_driver:" build/layout/dpdt_driver.log
	@test -s build/layout/dpdt_driver.gds
	rm -f build/layout/dpdt_driver_merged.spice
	signoff extract signoff/dpdt_driver.toml dpdt_driver -j 1 --to build/layout/dpdt_driver_magic --out build/layout/dpdt_driver_extract
	tclsh layout/merge_fingers.tcl build/layout/dpdt_driver_magic/dpdt_driver.spice build/layout/dpdt_driver_merged.spice $(SMALLEST_COUPLING) substrate=vss ideal=vss,vdd

# the switch core's GDS, its LVS view of the circuit files without the junction diodes, and
# the merged form of Magic's RC extraction that the benches read
CORE_CIRCUITS := circuits/sw_core.spice circuits/tx_series.spice circuits/rx_series.spice circuits/tx_shunt.spice circuits/rx_shunt.spice
# couplings between nets under 0.01 fF go to vss in the merged form: 736 of the core's 1375,
# 1.6 fF in all, a quarter off every extracted transient and no figure moved 0.02 dB (doc/compute.md)
SMALLEST_COUPLING := 1e-17

layout: layout-driver
	@mkdir -p build/layout
	rm -f build/layout/sw_core.gds build/layout/sw_core.cdl build/layout/sw_core_merged.spice
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/sw_core.tcl < /dev/null > build/layout/sw_core.log 2>&1 \
	    || { tail -n 3 build/layout/sw_core.log; false; }
	@grep "^sw_core:" build/layout/sw_core.log
	@test -s build/layout/sw_core.gds
	tclsh layout/lvs_view.tcl build/layout/sw_core.cdl $(CORE_CIRCUITS)
	signoff extract signoff/sw_core.toml -D extracted= -j 1 --to build/layout/magic --out build/layout/extract
	tclsh layout/merge_fingers.tcl build/layout/magic/sw_core.spice build/layout/sw_core_merged.spice $(SMALLEST_COUPLING)
	tclsh meas/device_probes.tcl --netlist build/layout/sw_core_merged.spice --out build/probes/sw_core.spice

# the DPDT core's GDS, LVS view and merged RC extraction, as the SPDT's core, with the poly
# resistors' substrate pins on vss and the couplings to the supplies and enables, which their
# sources hold at AC ground, to vss: 1078 wiring resistors in place of 5920, a function run in
# 1.5 minutes in place of 9, and every figure tried within 0.001 dB (doc/layout.md)
DPDT_CORE_CIRCUITS := circuits/dpdt_core.spice circuits/tx_stack.spice circuits/rx_series.spice circuits/tx_shunt.spice circuits/rx_shunt.spice
DPDT_QUIET := vdd,t1,t2,r1,r2,stx,srx,s1,s2
DPDT_TOP_QUIET := t1,t2,r1,r2,stx,srx,s1,s2

layout-dpdt:
	@mkdir -p build/layout
	rm -f build/layout/dpdt_core.gds build/layout/dpdt_core.cdl build/layout/dpdt_core_merged.spice
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/dpdt_core.tcl < /dev/null > build/layout/dpdt_core.log 2>&1 \
	    || { tail -n 3 build/layout/dpdt_core.log; false; }
	@grep "^dpdt_core:" build/layout/dpdt_core.log
	@test -s build/layout/dpdt_core.gds
	tclsh layout/lvs_view.tcl build/layout/dpdt_core.cdl $(DPDT_CORE_CIRCUITS)
	signoff extract signoff/dpdt_core.toml -D extracted= -j 1 --to build/layout/dpdt_magic --out build/layout/dpdt_extract
	tclsh layout/merge_fingers.tcl build/layout/dpdt_magic/dpdt_core.spice build/layout/dpdt_core_merged.spice $(SMALLEST_COUPLING) substrate=vss quiet=$(DPDT_QUIET)
	tclsh meas/device_probes.tcl --netlist build/layout/dpdt_core_merged.spice --out build/probes/dpdt_core.spice

# the whole switch: both blocks placed and wired, and its LVS view
layout-top: layout
	rm -f build/layout/spdt.gds build/layout/spdt.cdl
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/spdt.tcl < /dev/null > build/layout/spdt.log 2>&1 \
	    || { tail -n 3 build/layout/spdt.log; false; }
	@grep "^spdt:" build/layout/spdt.log
	@test -s build/layout/spdt.gds
	tclsh layout/lvs_view.tcl build/layout/spdt.cdl build/layout/sw_core.cdl circuits/ctrl_driver.spice circuits/spdt.spice
	signoff extract signoff/spdt_top.toml -D extracted= -j 1 --to build/layout/top_magic --out build/layout/top_extract
	tclsh layout/merge_fingers.tcl build/layout/top_magic/spdt.spice build/layout/spdt_merged.spice $(SMALLEST_COUPLING)

# the whole DPDT: the drawn core and decoder placed and wired, its LVS view and merged form, with
# ideal supplies as the decoder's own: the top's one row is the function at tt, and the core's
# supply wiring is judged in signoff/dpdt.toml
layout-dpdt-top: layout-dpdt layout-dpdt-driver
	rm -f build/layout/dpdt.gds build/layout/dpdt.cdl build/layout/dpdt_merged.spice
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/dpdt_top.tcl < /dev/null > build/layout/dpdt_top.log 2>&1 \
	    || { tail -n 3 build/layout/dpdt_top.log; false; }
	@grep "^dpdt:" build/layout/dpdt_top.log
	@test -s build/layout/dpdt.gds
	tclsh layout/lvs_view.tcl build/layout/dpdt.cdl build/layout/dpdt_core.cdl circuits/dpdt_driver.spice circuits/dpdt.spice
	signoff extract signoff/dpdt_top.toml -D extracted= -j 1 --to build/layout/dpdt_top_magic --out build/layout/dpdt_top_extract
	tclsh layout/merge_fingers.tcl build/layout/dpdt_top_magic/dpdt.spice build/layout/dpdt_merged.spice $(SMALLEST_COUPLING) substrate=vss ideal=vss,vdd quiet=$(DPDT_TOP_QUIET)

# the switch's benches and every configuration read the drawn blocks
sim crossings iso-terms: layout
crossings dpdt-terms: layout-dpdt layout-dpdt-driver
signoff datasheet: layout-dpdt-top
signoff datasheet: layout-top

unit:
	tclsh tests/all.tcl

# the envelope models' own testbenches on round test parameters, and the typical sets compiled
model-test:
	@mkdir -p build/model
	iverilog -g2012 -o build/model/spdt_tb tests/cases/spdt_parameters.sv models/spdt.sv models/spdt_tb.sv
	vvp -n build/model/spdt_tb
	iverilog -g2012 -o build/model/spdt_sweep models/spdt_parameters.sv models/spdt.sv models/spdt_sweep.sv
	iverilog -g2012 -o build/model/dpdt_tb tests/cases/dpdt_parameters.sv models/dpdt.sv models/dpdt_tb.sv
	vvp -n build/model/dpdt_tb
	iverilog -g2012 -o build/model/dpdt_sweep models/dpdt_parameters.sv models/dpdt.sv models/dpdt_sweep.sv

# CPU time of each envelope model per simulated millisecond on its typical set, idle and busy
model-speed:
	@mkdir -p build/model_speed
	@set -e; for model in spdt dpdt; do \
	    iverilog -g2012 -o build/model_speed/$${model}_speed models/$${model}_parameters.sv models/$$model.sv models/$${model}_speed.sv; \
	done
	@for model in spdt dpdt; do for activity in idle busy; do \
	    run=build/model_speed/$${model}_$$activity; \
	    /usr/bin/time -f "%U %S" -o $$run.time \
	        vvp -n build/model_speed/$${model}_speed +activity=$$activity > $$run.log \
	        || { cat $$run.log; exit 1; }; \
	    grep "^$${model}_speed:" $$run.log; \
	    awk -v name=$${model}_$$activity ' \
	        FILENAME ~ /time$$/ && NF == 2 { cpu = $$1 + $$2 } \
	        /simulated_ms = / { ms = $$NF } \
	        END { \
	            if (cpu == "" || !(ms > 0)) { print "model-speed: no CPU time or length for " name; exit 1 } \
	            printf "cpu_s_%s = %.2f\ncpu_s_per_ms_%s = %.4g\n", name, cpu, name, cpu / ms }' \
	        $$run.time $$run.log || exit 1; \
	done; done

# the typical parameter set beside the model, written by the model bench at tt
model-parameters: layout
	signoff sim $(CONFIG) model --corner tt --samples 0 -j 1 --out build/model/tt
	cp build/model/tt/spec/model/tt/spdt_parameters.sv models/spdt_parameters.sv

# the DPDT model's typical set, written by its bench at tt
model-parameters-dpdt:
	signoff sim signoff/dpdt.toml dpdt_model --corner tt --samples 0 -j 1 --out build/model/dpdt_tt
	cp build/model/dpdt_tt/spec/dpdt_model/tt/dpdt_parameters.sv models/dpdt_parameters.sv

# every configuration, each timed for the CPU table (datasheet/cpu_table.tcl)
# Two run at once on half the cores each, the longest first. One after another, each left most
# cores idle behind its last few long runs. A third at once slowed the longest by more than it
# saved.
SIGNOFF_FIRST := dpdt spdt dpdt_matched spdt_matched
SIGNOFF_LANES := 2
signoff:
	@mkdir -p build/cpu
	@configs="$(SIGNOFF_FIRST)"; \
	for config in signoff/*.toml; do \
	    name=$$(basename $$config .toml); \
	    case $$config in *.limits.toml) continue;; esac; \
	    case " $$configs " in *" $$name "*) continue;; esac; \
	    configs="$$configs $$name"; \
	done; \
	cores=$$(( $(JOBS) / 2 )); [ $$cores -ge 1 ] || cores=1; \
	echo "signoff run on $$configs, $(SIGNOFF_LANES) at once with -j $$cores"; \
	status=0; \
	printf '%s\n' $$configs | xargs -P $(SIGNOFF_LANES) -I NAME sh -c \
	    '/usr/bin/time -f "%e %U %S" -o build/cpu/NAME.time signoff run signoff/NAME.toml -j '$$cores' > build/cpu/NAME.log 2>&1; \
	     code=$$?; echo "NAME: $$(tail -n 1 build/cpu/NAME.log)"; exit $$code' || status=1; \
	for name in $$configs; do echo; cat build/cpu/$$name.log; done; \
	exit $$status

pending:
	@echo "signoff/pending:"; if [ -s signoff/pending ]; then cat signoff/pending; else echo "  (none)"; fi

test: unit model-test signoff touchstone-check pending

clean:
	rm -rf build
