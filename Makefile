# Redtow make targets

CORNER ?= tt
TRIM ?=
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: sim test unit signoff hints layout lvs pex model trim-map swing rejection oxide-startup noise-split datasheet plots clean

# whole filter on schematic transistors: AC, .noise and the 10 kHz transient, each figure beside its limit
sim:
	@tclsh tools/bench.tcl sim --corner $(CORNER) $(if $(TRIM),--trim $(TRIM))

# measurement helpers, then every sign-off configuration; core1's needs its drawn GDS
test: unit layout build/layout/core1_lvs.spice signoff
	@echo "open items (signoff/pending):"
	@cat signoff/pending

unit:
	tclsh tests/all.tcl

# each configuration's CPU time (user plus system, its children included) is printed after its verdict
signoff:
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		/usr/bin/time -f "cpu: $$config took %U s user and %S s system" signoff run $$config || exit 1; \
	done

# hints for the first seed of every trim search, from the seed at tt on the extracted core1 and on the schematic
hints: layout build/layout/core1_lvs.spice
	signoff sim signoff/redtow.toml ac --corner tt --samples 0 --out build/hints/extracted
	tclsh tools/bench.tcl ac --corner tt --dir build/hints/schematic
	tclsh tools/hints.tcl benches/hints.inc benches/nodeset.inc build/hints/extracted/spec/ac/tt/seed.txt build/hints/schematic/seed.txt

MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_CONFIG = build/config/layout.toml

# draw the quads and core1 in Magic, add the resistor blocks to core1's GDS and render it
layout:
	@mkdir -p build/layout
	cd build/layout && $(MAGIC) ../../layout/core1.tcl </dev/null
	$(PYTHON_EXE) layout/extblock.py build/layout/core1.gds
	$(PYTHON_EXE) layout/picture.py build/layout/quad.gds build/layout/quad.png 900
	$(PYTHON_EXE) layout/picture.py build/layout/core1.gds build/layout/core1.png 700

# check the drawn blocks: KLayout DRC, then the Magic and netgen match
lvs: layout $(LAYOUT_CONFIG) build/layout/core1_lvs.spice
	signoff run $(LAYOUT_CONFIG) -j 1 -v --only drc,lvs

# extract the drawn blocks to build/extracted
pex: layout $(LAYOUT_CONFIG) build/layout/core1_lvs.spice
	signoff extract $(LAYOUT_CONFIG) quad quad4 core1

# core1 for LVS, without the wire estimates: cparasitic is an ideal capacitor that can't be drawn
build/layout/core1_lvs.spice: circuits/core1.spice circuits/dcvc.spice circuits/quad.spice
	@mkdir -p build/layout
	sed '/cparasitic/d' $^ > $@

$(LAYOUT_CONFIG): layout/layout.toml.in
	@mkdir -p build/config
	cp layout/layout.toml.in $@

# compile the Verilog-A DCVC, characterise both DCVCs and compare the biquad on it with the transistors
model:
	tclsh tools/model.tcl --corner $(CORNER)

# f0 of every trim code on the DCVC model at every corner, -40 to 105 C and the servo OTA offset
trim-map:
	tclsh tools/trim_map.tcl

# largest 10 kHz input at -55 dBc THD and its dynamic range at every corner, written to doc/swing.md
# The noise bench runs on core1's drawn GDS, which is drawn only where it is missing.
CORNERS ?= tt ss ss_hot ff
NOISE ?=
swing: build/layout/core1_lvs.spice
	@test -f build/layout/core1.gds || $(MAKE) layout
	tclsh tools/swing.tcl --corners "$(CORNERS)" $(if $(NOISE),--noise $(NOISE))

# differential output from vdd, vcm and vref over ten mismatch samples at tt, printed and not gated
rejection: build/layout/core1_lvs.spice
	@test -f build/layout/core1.gds || $(MAKE) layout
	signoff sim signoff/redtow.toml rejection --corner tt --samples 10 -j 2 --out build/rej
	tclsh tools/rejection.tcl build/rej/spec/rejection tt 10

# largest gate oxide voltage over the start-up presets at ff, printed and not gated
oxide-startup: layout build/layout/core1_lvs.spice
	signoff sim benches/ratings.toml oxide_startup --corner ff --samples 0 --out build/oxide_startup

# integrated output noise by block from the noise bench's generators, at ff unless CORNER is given
noise-split: CORNER = ff
noise-split: build/layout/core1_lvs.spice
	tclsh tools/noise_split.tcl --corner $(CORNER)

SIGNOFF_RUN = build/signoff/redtow
LAYOUT_RUN = build/signoff/core1

# doc/datasheet.md from the last sign-off run and the committed plots
datasheet: $(SIGNOFF_RUN)/report.json $(LAYOUT_RUN)/report.json
	tclsh tools/datasheet.tcl --run $(SIGNOFF_RUN) --layout $(LAYOUT_RUN)

# A clone has no run yet, so the first datasheet waits about 18 minutes for one.
# A run that ends in SIGNOFF FAIL still writes its report, and the datasheet says so.
$(SIGNOFF_RUN)/report.json:
	$(MAKE) layout build/layout/core1_lvs.spice
	signoff run signoff/redtow.toml || test -f $@

$(LAYOUT_RUN)/report.json:
	$(MAKE) layout build/layout/core1_lvs.spice
	signoff run signoff/core1.toml || test -f $@

# the datasheet plots from every corner's ac, noise and thd runs on the schematic, four corners at a time
plots:
	tclsh tools/plots.tcl

clean:
	rm -rf build
