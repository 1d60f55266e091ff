# strand-tile build

MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGIC_RC)
XSCHEM_RC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

BLOCKS := stage ring gm bias channel
SCHEMATICS := stage ring gm bias channel
LEAVES := $(wildcard leaf/*.mag)
TILE := $(wildcard tile/*.tcl)

.PHONY: all layouts netlists test signoff step-check picture tuning-plot clean

all: layouts netlists

# Layouts
layouts: $(BLOCKS:%=build/mag/%.mag)

build/mag/%.mag: blocks/%.tcl $(LEAVES) $(TILE)
	@mkdir -p build/mag build/gds
	@rm -f $@ build/gds/$*.gds
	STRAND_BUILD=$(CURDIR)/build $(MAGIC) blocks/$*.tcl </dev/null > build/mag/$*.log 2>&1 || { tail -40 build/mag/$*.log; exit 1; }
	@test -f $@ || { echo "no layout written for $*"; tail -40 build/mag/$*.log; exit 1; }

# The ring places the built stage
build/mag/ring.mag: build/mag/stage.mag

# The channel places the built rings, transconductor and bias mirror
build/mag/channel.mag: build/mag/ring.mag build/mag/gm.mag build/mag/bias.mag

# Netlists
netlists: $(SCHEMATICS:%=build/netlist/%.spice)

# The ring's schematic uses the stage symbol
build/netlist/ring.spice: schematics/stage.sch schematics/stage.sym

# The channel's schematic uses the block symbols
build/netlist/channel.spice: $(foreach block,stage ring gm bias,schematics/$(block).sch schematics/$(block).sym)

build/netlist/%.spice: schematics/%.sch schematics/%.sym
	@mkdir -p build/netlist build/xschem-home/.xschem
	HOME=$(CURDIR)/build/xschem-home xschem -n -s -q -x --rcfile $(XSCHEM_RC) \
	    --tcl 'set undo_type memory; set lvs_netlist 1; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :$(CURDIR)/schematics' -o build/netlist -N $*.spice $< > build/netlist/$*.log 2>&1 \
	    || { cat build/netlist/$*.log; exit 1; }
	@test -s $@ || { echo "no netlist written for $*"; cat build/netlist/$*.log; exit 1; }

# Picture of the channel layout for its note
picture: doc/channel.png

doc/channel.png: build/mag/channel.mag doc/picture.py
	$(PYTHON_EXE) doc/picture.py build/gds/channel.gds $@ 900 420

# Tuning curve of the long form at tt for the channel note
#
# The long form's run of the extracted channel takes about 20 minutes of one core.
TUNING_LONG := build/signoff/tuning_long.tt/spec/tuning_long/tt/post.log

tuning-plot: doc/tuning.svg

$(TUNING_LONG): build/mag/channel.mag benches/tuning_long.sp benches/tuning.py benches/tuning_decks.py
	signoff sim signoff/channel.toml tuning_long --corner tt --samples 0 -j 1 --out build/signoff/tuning_long.tt

doc/tuning.svg: $(TUNING_LONG) doc/tuning_plot.py
	python3 doc/tuning_plot.py $(TUNING_LONG) $@ "Extracted channel at tt, 41 plateaus (bench tuning_long)"

# The tests extract and simulate the built layouts and netlists
test: all
	tests/run

signoff: all
	signoff run signoff/channel.toml

clean:
	rm -rf build

# Ring frequency at half the step
SIM_DIR := build/signoff/channel.sim
step-check: all
	signoff sim signoff/channel.toml ring4 --corner tt
	signoff sim signoff/channel.toml ring4_fine --corner tt
	python3 benches/step_check.py $(SIM_DIR).ring4/spec/ring4/tt/post.log $(SIM_DIR).ring4_fine/spec/ring4_fine/tt/post.log
