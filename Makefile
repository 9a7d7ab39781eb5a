KIT ?= sky130
MAGIC_RC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SIGNOFF_CONFIGS = signoff/th-$(KIT).toml

.PHONY: all tables size netlist decks layout wiring check-wiring signoff test check pending

all: tables size netlist decks layout

tables:
	bin/blest sweep $(KIT)

size: tables
	bin/blest size $(KIT) th

netlist: size
	bin/blest netlist $(KIT) th

decks:
	bin/blest decks $(KIT)

layout: netlist
	BLEST_KIT=$(KIT) magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/th_pingpong.tcl </dev/null

# Sizes, draws and extracts until the sizing no longer changes (at most three
# rounds), and leaves the wiring record of the last extraction.
wiring: tables decks
	bin/blest rewire $(KIT)

# Fails when the wiring record was not read from the layout of the sizing
# record that make size has just written (a stale record), or is missing or
# garbled.
check-wiring: size
	bin/blest check-wiring $(KIT)

# Each sign-off run prints its duration, so the CI budget can be watched.
signoff:
	@for config in $(SIGNOFF_CONFIGS); do \
	    start=$$(date +%s); \
	    signoff run $$config; status=$$?; \
	    echo "signoff run $$config took $$(( $$(date +%s) - start )) s"; \
	    [ $$status -eq 0 ] || exit $$status; \
	done

test:
	tclsh tests/all.tcl

pending:
	@echo "signoff/pending:"; cat signoff/pending

check: all check-wiring test pending signoff
