PYTHON ?= python3
PYTHON_EXE ?= python3
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
JOBS ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CHAIN_BENCHES := trim noise power tone tia_loop follower_loop core_ac
CROSSINGS := crossings/hoappg_crossings.toml
CROSSING_BENCHES := tia_loop alc_loop core_ac follower_loop power thd
CROSSING_CORNERS := ss_rc_low_cold,ss_rc_low_hot,ff_rc_high_hot,slow_cold
FIGURE_LINE := '^[[:space:]]*[A-Za-z_][A-Za-z0-9_]*[[:space:]]*=[[:space:]]*[-+0-9.eE]+([[:space:]]|$$)'
comma := ,

.PHONY: all chain test check crossings layout layout-plot views model trim-map yield f0-temperature plots dc-range

all: chain

chain:
	@for bench in $(CHAIN_BENCHES); do \
		signoff sim signoff/hoappg.toml $$bench --corner tt || exit 1; \
	done

test: model views
	$(PYTHON) -m unittest discover -s tests -t . -v

check: test
	@for config in $(CONFIGS); do \
		signoff run $$config -j $(JOBS) || exit 1; \
	done
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# MODEL
model: build/model/hoappg_channel.osdi

build/model/hoappg_channel.osdi: model/hoappg_channel.va
	@mkdir -p build/model
	openvaf $< -o $@

# RECORDS ON THE MODEL
# Too long for CI. Each runs the model bench where it needs fits, then the
# model itself. signoff sim exits 1 when a row is missed, which a record
# still reads; a run that printed no figures fails the record, which is
# written all the same.
RECORDS := build/records
ALL_CORNERS := tt,slow_cold,slow_hot,fast
MISMATCH_SAMPLES := 50

define record_sim
	@mkdir -p $(RECORDS)
	@echo "signoff sim signoff/hoappg.toml $(1) --out $(RECORDS)/$(2)"
	@status=0; signoff sim signoff/hoappg.toml $(1) -j $(JOBS) --out $(RECORDS)/$(2) >$(RECORDS)/$(2).log 2>&1 || status=$$?; \
	[ $$status -le 1 ] || { tail -5 $(RECORDS)/$(2).log; echo "$(2): signoff sim failed"; exit 1; }
endef

trim-map: model
	$(call record_sim,model --corner $(ALL_CORNERS) --samples 0,fits)
	$(call record_sim,trim_map --corner $(ALL_CORNERS) --samples 0,maps)
	$(PYTHON) -m hoappg.records trim-map --command "make trim-map" --jobs $(JOBS)

yield: model
	$(call record_sim,model --corner $(ALL_CORNERS) --samples 0,fits)
	$(call record_sim,model --corner slow_cold$(comma)fast --at vdd=1.8 --at temp=27 --samples 0,search)
	$(call record_sim,model --corner slow_hot --samples $(MISMATCH_SAMPLES),mismatch)
	$(PYTHON) -m hoappg.records yield --command "make yield" --jobs $(JOBS)

f0-temperature: model
	$(call record_sim,model --corner slow_cold$(comma)fast --at vdd=1.8 --at temp=27 --samples 0,search)
	$(call record_sim,model --corner tt$(comma)slow_cold$(comma)fast --at temp=0$(comma)27$(comma)70 --samples 0,temps)
	$(PYTHON) -m hoappg.records temperature --command "make f0-temperature" --jobs $(JOBS)

# DC RANGE
# The trim and thd benches at slow_cold and slow_hot over the DC
# photocurrent. Past the range's edges rows are missed, which is what the
# sweep looks for, so only a failed run stops the target; hoappg.dcrange
# then fails on any run that printed no figures.
DC_RANGE_LIST := 0e-6,1e-6,2e-6,5e-6,10e-6,15e-6,20e-6

dc-range:
	@mkdir -p build
	@signoff sim signoff/hoappg.toml trim thd --corner slow_cold,slow_hot \
		--at photo_dc=$(DC_RANGE_LIST) -j 3 --out build/dc_range; \
	status=$$?; [ $$status -le 1 ] || exit $$status; \
	$(PYTHON) -m hoappg.dcrange build/dc_range

# PLOTS
# The datasheet curves come from fresh runs of trim and noise at every
# corner, and the trim map from doc/trim_map.csv (make trim-map).
# matplotlib goes into a venv under build/.
PLOT_PYTHON := build/venv/bin/python

plots:
	@test -f doc/trim_map.csv || { echo "plots: doc/trim_map.csv is missing; run make trim-map"; exit 1; }
	@test -x $(PLOT_PYTHON) || python3 -m venv build/venv
	@$(PLOT_PYTHON) -c "import matplotlib" 2>/dev/null || $(PLOT_PYTHON) -m pip install matplotlib numpy
	$(call record_sim,trim noise --corner $(ALL_CORNERS) --samples 0,plots)
	$(PLOT_PYTHON) -m hoappg.plots $(RECORDS)/plots doc --trim-map doc/trim_map.csv

# LAYOUT
# Magic writes its cells into the folder it runs in, so each drawn cell is
# built in a folder of its own under build/layout, where no cell of another
# script can be reloaded in place of a new one. The macro's script reads the
# other two GDS files and also writes the macro's LEF abstract. Each script
# exits non-zero on any error, and its GDS is written last.
DRAWN := bpcore front hoappg

layout:
	@rm -rf build/layout && mkdir -p build/layout
	@for cell in $(DRAWN); do \
		mkdir -p build/layout/$$cell; \
		(cd build/layout/$$cell && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/$$cell.tcl \
			</dev/null >magic.log 2>&1) || { tail -20 build/layout/$$cell/magic.log; echo "layout: magic failed on $$cell"; exit 1; }; \
		test -s build/layout/$$cell/$$cell.gds || { echo "layout: no GDS written for $$cell"; exit 1; }; \
		cp build/layout/$$cell/$$cell.gds build/layout/$$cell.gds; \
		echo "layout: build/layout/$$cell.gds"; \
	done
	@test -s build/layout/hoappg/hoappg.lef || { echo "layout: no LEF written for hoappg"; exit 1; }
	@cp build/layout/hoappg/hoappg.lef build/layout/hoappg.lef

layout-plot: layout
	$(PYTHON_EXE) layout/plot.py build/layout/bpcore.gds doc/bpcore_layout.png
	$(PYTHON_EXE) layout/plot.py build/layout/hoappg.gds doc/hoappg_layout.png

# VIEWS
# The macro's LEF abstract comes from its layout (make layout), its Verilog
# stub from the ports of spice/hoappg.sp.
views: layout
	@mkdir -p build/views
	cp build/layout/hoappg.lef build/views/hoappg.lef
	$(PYTHON) -m hoappg.views spice/hoappg.sp build/views/hoappg.v

# CROSSINGS
# Run once before the corners count as closed, never in CI. signoff exits 1
# for a missed row as well as for a failed run, so a run counts as failed
# only when its line carries no figures. A row missed at a crossing is a
# finding for the design notes and leaves the target passing.
crossings:
	@mkdir -p build
	@{ signoff sim $(CROSSINGS) $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) \
		-j 2 --out build/crossings; echo $$? > build/crossings.status; } 2>&1 | tee build/crossings.log; \
	status=$$(cat build/crossings.status); \
	[ $$status -le 1 ] || exit $$status; \
	failed=0; \
	for bench in $(CROSSING_BENCHES); do \
		for corner in $(subst $(comma), ,$(CROSSING_CORNERS)); do \
			run=build/crossings/spec/$$bench/$$corner; \
			if grep -Eq "^$$bench $$corner: [A-Za-z_][A-Za-z0-9_]*=" build/crossings.log; then \
				printf '\n# %s at %s\n' $$bench $$corner >> build/crossings.log; \
				log=$$run/run.log; [ -f $$log ] || log=$$run/command.log; \
				grep -E $(FIGURE_LINE) $$log >> build/crossings.log; \
			else \
				echo "crossings: $$bench failed at $$corner" | tee -a build/crossings.log; failed=1; \
			fi; \
		done; \
	done; \
	echo "Figures of every run: build/crossings.log"; \
	exit $$failed
