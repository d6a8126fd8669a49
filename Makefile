# Redtow make targets

CORNER ?= tt
TRIM ?=
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: sim test unit signoff layout lvs pex model trim-map datasheet clean

# whole filter on transistors: AC, .noise and the 10 kHz transient
sim:
	@tclsh tools/bench.tcl sim --corner $(CORNER) $(if $(TRIM),--trim $(TRIM))

# measurement helpers, then every sign-off configuration
test: unit signoff
	@echo "open items (signoff/pending):"
	@cat signoff/pending

unit:
	tclsh tests/all.tcl

signoff:
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

layout lvs pex model trim-map datasheet:
	@echo "make $@: not built yet; it stands in signoff/pending" >&2
	@exit 1

clean:
	rm -rf build
