MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC = magic -dnull -noconsole -rcfile $(MAGICRC)
PYTHON = $(or $(PYTHON_EXE),python3)
CELLS = sustim_detector sustim_leg sustim_channel sustim_comparator sustim_stimulator
LIBRARY = $(wildcard lib/sustim/*.tcl)

.PHONY: all layouts pictures model test own-tests check-guard signoff characterise clean

all: layouts model

# LAYOUTS
layouts: $(CELLS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.tcl $(LIBRARY)
	@mkdir -p build/gds build/mag build/layout
	rm -f $@
	cd build/mag && $(MAGIC) ../../layout/$*.tcl </dev/null >../layout/$*.log 2>&1 || { tail -n 30 ../layout/$*.log; exit 1; }
	@test -s $@ || { echo "$@ was not written"; tail -n 30 build/layout/$*.log; exit 1; }

build/gds/sustim_detector.gds: cells/sustim_detector.spice
build/gds/sustim_leg.gds: cells/sustim_leg.spice
build/gds/sustim_comparator.gds: cells/sustim_comparator.spice
build/gds/sustim_channel.gds: build/gds/sustim_leg.gds build/gds/sustim_detector.gds
build/gds/sustim_stimulator.gds: build/gds/sustim_channel.gds build/gds/sustim_comparator.gds

# PICTURES
pictures: layouts
	$(PYTHON) doc/pictures/render.py doc/pictures $(CELLS:%=build/gds/%.gds)

# MODEL
model: build/model/stim_ctrl.so

# vlnggen refuses a folder that holds an inputs.h, and ngspice exits 0
# when it gives up, so the folder is emptied first and the library checked.
build/model/stim_ctrl.so: rtl/stim_ctrl.v
	rm -rf build/model
	@mkdir -p build/model
	cd build/model && nice ngspice vlnggen -- --build-jobs 1 ../../rtl/stim_ctrl.v >vlnggen.log 2>&1 || { tail -n 30 vlnggen.log; exit 1; }
	@test -s $@ || { echo "$@ was not written"; tail -n 30 build/model/vlnggen.log; exit 1; }

# TESTS
test: own-tests check-guard signoff

own-tests: all
	bash tests/run.sh

# Every cell is checked before the target fails, so one run lists all misses.
# The comparator and every 1.8 V transistor must also lie 20 um or more
# from the bridge switches.
check-guard: layouts
	@mkdir -p build/guard
	@status=0; for cell in $(CELLS); do \
	  klayout -b -r rules/guard_ring.py -rd input=build/gds/$$cell.gds -rd report=build/guard/$$cell.lyrdb || status=1; \
	done; \
	klayout -b -r rules/spacing.py -rd input=build/gds/sustim_stimulator.gds || status=1; \
	exit $$status

signoff: all
	@start=$$(date +%s); signoff run signoff/sustim.toml; status=$$?; \
	echo "signoff run wall time: $$(( $$(date +%s) - start )) s"; exit $$status

# CHARACTERISATION
characterise: all
	bash benches/long/run.sh

clean:
	rm -rf build
