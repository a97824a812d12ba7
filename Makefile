# ===========================================================================
# Makefile  Views, tests and sign-off of the low-swing pad link
# ===========================================================================

CELLS   := sigpad lsdown link
PYTHON  ?= python3
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
ROOT    := $(CURDIR)

.PHONY: all netlists layout devices wiring signoff standin longrun crossings static test check clean

all: netlists layout signoff

# ---------------------------------------------------------------------------
# Views
# ---------------------------------------------------------------------------

netlists: build/sizes.tcl

build/sizes.tcl: design/sizes.toml cells/fill.py $(CELLS:%=cells/%.spice)
	$(PYTHON) cells/fill.py $(CELLS)

layout: $(CELLS:%=build/gds/%.gds)

build/gds/link.gds: build/gds/lsdown.gds build/gds/sigpad.gds

build/gds/%.gds: layout/%.tcl layout/common.tcl build/sizes.tcl
	mkdir -p build/gds build/layout/$*
	cd build/layout/$* && ROOT=$(ROOT) magic -dnull -noconsole \
	    -rcfile $(MAGICRC) $(ROOT)/layout/$*.tcl < /dev/null > magic.log 2>&1 \
	    || { tail -n 40 magic.log; exit 1; }
	test -s $@

# Extracted wiring beside the gate load of every net of each cell, with the
# switching nets of lsdown, alone and inside link, totalled
LSDOWN_LOGIC := in,nor1,n1,g16,nand1,na1,g17
LINK_LOGIC   := in,xdrv_nor1,xdrv_n1,xdrv_g16,xdrv_nand1,xdrv_na1,xdrv_g17

wiring: netlists layout
	signoff extract signoff/link.toml $(CELLS)
	mkdir -p build/wiring
	$(PYTHON) benches/wiring.py --cell sigpad --extracted build/extracted/sigpad.spice \
	    --schematic $(CELLS:%=build/netlist/%.spice) --out build/wiring/sigpad.txt
	$(PYTHON) benches/wiring.py --cell lsdown --extracted build/extracted/lsdown.spice \
	    --schematic $(CELLS:%=build/netlist/%.spice) --logic $(LSDOWN_LOGIC) \
	    --out build/wiring/lsdown.txt
	$(PYTHON) benches/wiring.py --cell link --extracted build/extracted/link.spice \
	    --schematic $(CELLS:%=build/netlist/%.spice) --logic $(LINK_LOGIC) \
	    --out build/wiring/link.txt
	cat build/wiring/lsdown.txt build/wiring/link.txt

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------

test:
	$(PYTHON) -m pytest -q tests

devices:
	$(PYTHON) cells/devices.py

signoff: netlists layout
	signoff run signoff/link.toml

# Reruns the sign-off's own link decks with sound pad clamp cards, then the
# corner decks of each planted fault of signoff/link.toml, which must fail.
# A fault that is no longer caught stays in as a miss listed in
# signoff/pending, and is run and printed.
FAULTS        := header_width
FAULTS_MISSED := enable_inverter

standin:
	$(call timed,standin-link,$(PYTHON) benches/standin.py)
	$(call timed,standin-faults,for fault in $(FAULTS); do \
	    $(PYTHON) benches/standin.py --fault $$fault --out build/standin_faults/$$fault || exit 1; \
	done; for fault in $(FAULTS_MISSED); do \
	    $(PYTHON) benches/standin.py --fault $$fault --listed-miss \
	        --out build/standin_faults/$$fault || exit 1; \
	done)

# Every phase prints its time, which the run-time table of the swing study
# reads from the log of .ci/run
define timed
	@echo "=== phase $(1)"; start=$$(date +%s); $(2) || exit $$?; \
	    echo "=== phase $(1) took $$(( $$(date +%s) - start )) s"
endef

check:
	$(call timed,test,$(MAKE) --no-print-directory test)
	$(call timed,devices,$(MAKE) --no-print-directory devices)
	$(call timed,signoff,$(MAKE) --no-print-directory signoff)
	$(call timed,wiring,$(MAKE) --no-print-directory wiring)
	$(call timed,standin,$(MAKE) --no-print-directory standin)
	$(call timed,longrun,$(MAKE) --no-print-directory longrun)

# Power-up, held level and 100 MHz toggling at the nine corners, and the
# 10 us ramp at ss_cold and sf_cold, on the extracted link with the stand-in
# diode cards, after a sign-off run, whose corner decks give the headers
longrun: netlists layout
	signoff extract signoff/link.toml link
	$(PYTHON) benches/longrun.py --cells build/extracted/link.spice \
	    --signoff build/signoff/link --out build/longrun

# Outside CI: the link bench and the long-run bench at the crossings of the
# specification's ranges, and the long-run bench in the 40 mismatch samples,
# on the extracted link with the stand-in diode cards, after a sign-off run
crossings: netlists layout
	signoff extract signoff/link.toml link
	$(PYTHON) benches/study/crossings.py build/extracted/link.spice --longrun

# Outside CI: static VDD current of the extracted link with the bond node
# high and low, after a sign-off run, whose corner decks give the headers
static: netlists layout
	signoff extract signoff/link.toml link
	for corner in tt ff_hot; do \
	    $(PYTHON) benches/static.py --cells build/extracted/link.spice --corner $$corner \
	        --out build/static/$$corner || exit 1; \
	done

clean:
	rm -rf build
