# pbuf: benches at typical, own tests and sign-off

SHELL := bash
SIGNOFF ?= signoff
JOBS ?= 2
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := loop cmrr offset noise startup follow

.PHONY: all benches test unit signoff clean

all: benches

# each bench once at typ, nominal devices, with its wall and CPU time
benches:
	@TIMEFORMAT='%R s wall, %U s user, %S s system'; \
	for bench in $(BENCHES); do \
	  echo "== $$bench"; \
	  time $(SIGNOFF) sim signoff/pbuf.toml $$bench --corner typ --samples 0 | head -n 1 || exit 1; \
	done

test: unit signoff

unit:
	tclsh tests/all.tcl

signoff:
	@for config in $(CONFIGS); do \
	  $(SIGNOFF) run -j $(JOBS) $$config || exit 1; \
	done

clean:
	rm -rf build spec
