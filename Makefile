# pbuf: benches at typical, own tests and sign-off

SHELL := bash
SIGNOFF ?= signoff
JOBS ?= 2
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := loop cmrr offset noise startup follow

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all layout benches crossings test unit signoff clean

all: layout benches

layout: build/layout/pbuf_core.gds

build/layout/pbuf_core.gds: layout/pbuf_core.tcl
	mkdir -p build/layout && rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/pbuf_core.tcl < /dev/null && test -s pbuf_core.gds

# each bench once at typ, nominal devices, with its wall and CPU time
benches:
	@TIMEFORMAT='%R s wall, %U s user, %S s system'; \
	for bench in $(BENCHES); do \
	  echo "== $$bench"; \
	  time $(SIGNOFF) sim signoff/pbuf.toml $$bench --corner typ --samples 0 | head -n 1 || exit 1; \
	done

# headroom at every corner, the short benches at the crossings, outside CI
LOCKED := typ slow fast slow_lowrc fast_highrc
CROSSINGS := slow_hot fast_cold slow_high typ_hot_low
SHORT_BENCHES := loop offset startup follow

crossings: layout
	mkdir -p build/crossings
	@for corner in $(LOCKED) $(CROSSINGS); do \
	  $(SIGNOFF) sim corners/crossings.toml headroom --corner $$corner --schematic --samples 0 > build/crossings/headroom_$$corner.log 2>&1 || exit 1; \
	done
	@for corner in $(CROSSINGS); do \
	  for bench in $(SHORT_BENCHES); do \
	    $(SIGNOFF) sim corners/crossings.toml $$bench --corner $$corner --samples 0 > build/crossings/$${bench}_$$corner.log 2>&1; \
	    head -n 1 build/crossings/$${bench}_$$corner.log; \
	  done; \
	done
	tclsh corners/table.tcl build/crossings "$(LOCKED)" "$(CROSSINGS)" "$(SHORT_BENCHES)" > doc/corners.rst

test: unit signoff

unit:
	tclsh tests/all.tcl

signoff: layout
	@for config in $(CONFIGS); do \
	  $(SIGNOFF) run -j $(JOBS) $$config || exit 1; \
	done

clean:
	rm -rf build spec
