MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC = magic -dnull -noconsole -rcfile $(MAGICRC)
CELLS = sustim_detector sustim_leg sustim_channel
LIBRARY = $(wildcard lib/sustim/*.tcl)

.PHONY: all layouts test own-tests signoff characterise clean

all: layouts

# LAYOUTS
layouts: $(CELLS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.tcl $(LIBRARY)
	@mkdir -p build/gds build/mag build/layout
	rm -f $@
	cd build/mag && $(MAGIC) ../../layout/$*.tcl </dev/null >../layout/$*.log 2>&1 || { tail -n 30 ../layout/$*.log; exit 1; }
	@test -s $@ || { echo "$@ was not written"; tail -n 30 build/layout/$*.log; exit 1; }

build/gds/sustim_detector.gds: cells/sustim_detector.spice
build/gds/sustim_leg.gds: cells/sustim_leg.spice
build/gds/sustim_channel.gds: build/gds/sustim_leg.gds build/gds/sustim_detector.gds

# TESTS
test: own-tests signoff

own-tests: all
	bash tests/run.sh

signoff: all
	@start=$$(date +%s); signoff run signoff/sustim.toml; status=$$?; \
	echo "signoff run wall time: $$(( $$(date +%s) - start )) s"; exit $$status

# CHARACTERISATION
characterise: all
	bash benches/long/run.sh

clean:
	rm -rf build
