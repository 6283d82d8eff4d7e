# pbuf: benches at typical, own tests and sign-off

SHELL := bash
SIGNOFF ?= signoff
JOBS ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := loop cmrr offset noise startup follow model
TRIMMED_BENCHES := search trim_range trim_steps loop offset noise model

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all layout pictures pins benches crossings mismatch trim datasheet datasheet_trimmed datasheet_powerdown model-speed test unit signoff clean

all: layout benches

AMP_CELLS := pbuf_core pbuf_fold pbuf_stage2 pbuf_comp pbuf_ref pbuf_bias pbuf_ctl
LAYOUT_CELLS := $(AMP_CELLS) pbuf_trim
MACROS := pbuf_amp pbuf_amp_trimmed

layout: $(LAYOUT_CELLS:%=build/layout/%.gds) $(MACROS:%=build/layout/%.gds) $(MACROS:%=build/layout/%.lef)

build/layout/%.gds: layout/%.tcl layout/common.tcl
	mkdir -p build/layout && rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< < /dev/null && test -s $*.gds

# The macros read their leaves' GDS from build/layout and write their LEF beside their GDS.
$(MACROS:%=build/layout/%.gds): build/layout/%.gds: layout/%.tcl layout/pbuf_amp.tcl layout/common.tcl
	mkdir -p build/layout && rm -f $@ build/layout/$*.lef
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< < /dev/null && test -s $*.gds && test -s $*.lef

build/layout/pbuf_amp.gds: $(AMP_CELLS:%=build/layout/%.gds)
build/layout/pbuf_amp_trimmed.gds: $(AMP_CELLS:%=build/layout/%.gds) build/layout/pbuf_trim.gds

$(MACROS:%=build/layout/%.lef): build/layout/%.lef: build/layout/%.gds
	test -s $@

# each macro drawn alone with its port names, for the datasheet
pictures: $(MACROS:%=doc/%.png)

$(MACROS:%=doc/%.png): doc/%.png: build/layout/%.gds doc/layout_png.py
	@test -n "$(PYTHON_EXE)" || { echo "make pictures: PYTHON_EXE must name a Python with the klayout module"; exit 1; }
	$(PYTHON_EXE) doc/layout_png.py --ports $@ $<

# each macro's pins from its LEF, for the datasheet
pins: doc/pins.rst

doc/pins.rst: $(MACROS:%=build/layout/%.lef) doc/pins.tcl
	tclsh doc/pins.tcl $(MACROS:%=build/layout/%.lef) > $@.new && mv $@.new $@

# each bench once at typ, nominal devices, both buffers side by side on the cores; a run
# counts once signoff has printed its last line, and the two logs follow in order
benches: layout
	@rm -rf build/benches && mkdir -p build/benches
	@TIMEFORMAT='benches: %R s wall, %U s user, %S s system'; { time { \
	  $(SIGNOFF) sim -j $(JOBS) --out build/benches/pbuf signoff/pbuf.toml $(BENCHES) --corner typ --samples 0 > build/benches/pbuf.log 2>&1 & \
	  $(SIGNOFF) sim -j $(JOBS) --out build/benches/pbuf_trimmed signoff/pbuf_trimmed.toml $(TRIMMED_BENCHES) --corner typ --samples 0 > build/benches/pbuf_trimmed.log 2>&1 & \
	  wait; } ; } 2> build/benches/time.log; \
	status=0; \
	for name in pbuf pbuf_trimmed; do \
	  echo "== $$name"; cat build/benches/$$name.log; \
	  grep -q '^Not a sign-off' build/benches/$$name.log || status=1; \
	done; \
	cat build/benches/time.log; \
	exit $$status

# headroom at every corner, the short benches at the crossings, outside CI
LOCKED := typ slow fast slow_lowrc fast_highrc
CROSSINGS := slow_hot fast_cold slow_high typ_hot_low
SHORT_BENCHES := loop offset noise startup follow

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

# 300 mismatch samples of the offset at typ, outside CI, recorded in doc/mismatch.rst
mismatch: layout
	$(SIGNOFF) sim -j $(JOBS) --out build/mismatch signoff/pbuf.toml offset --corner typ --samples 300 > build/mismatch.log 2>&1 || { cat build/mismatch.log; exit 1; }
	tclsh doc/mismatch.tcl build/mismatch build/mismatch.log > doc/mismatch.rst

# the trim search on 200 mismatch samples at typ, outside CI, recorded in doc/trim.rst
# signoff sim exits 1 when a sample misses the stretch row, so the run counts once it has
# printed its last line, and doc/trim.tcl fails on any sample without its figures.
TRIM_SAMPLES := 200

trim: layout
	$(SIGNOFF) sim -j $(JOBS) --out build/trim signoff/pbuf_trimmed.toml search --corner typ --samples $(TRIM_SAMPLES) > build/trim.log 2>&1 || grep -q '^Not a sign-off' build/trim.log || { cat build/trim.log; exit 1; }
	tclsh doc/trim.tcl build/trim build/trim.log $(TRIM_SAMPLES) > doc/trim.rst

# every bench at the five corners and the sign-off's 40 samples, then the plots and tables;
# it needs the runs of make mismatch and make crossings
DATASHEET_BENCHES := loop cmrr offset noise startup follow model psrr range cin levels load
comma := ,
empty :=
space := $(empty) $(empty)

datasheet: layout pictures pins
	@command -v gnuplot > /dev/null || { echo "make datasheet: gnuplot is missing, install it with apt-get install gnuplot-nox"; exit 1; }
	@test -n "$(PYTHON_EXE)" || { echo "make datasheet: PYTHON_EXE must name a Python with the klayout module"; exit 1; }
	@test -f build/mismatch/spec/values.csv || { echo "make datasheet: run make mismatch first, the histogram needs its samples"; exit 1; }
	@test -f build/crossings/noise_slow_hot.log || { echo "make datasheet: run make crossings first, the design margins need its runs"; exit 1; }
	@# signoff sim exits 1 on the first run, since --corner holds the typ-only power row at every
	@# corner and the noise goal misses, so a run counts once it has printed its last line.
	@# doc/tables.tcl then fails on any figure that a bench did not print.
	$(SIGNOFF) sim -j $(JOBS) --out build/datasheet doc/datasheet.toml $(DATASHEET_BENCHES) --corner $(subst $(space),$(comma),$(LOCKED)) --samples 0 > build/datasheet.log 2>&1 || grep -q '^Not a sign-off' build/datasheet.log || { cat build/datasheet.log; exit 1; }
	$(SIGNOFF) sim -j $(JOBS) --out build/datasheet_samples doc/datasheet.toml offset --corner typ,slow,fast --samples 40 > build/datasheet_samples.log 2>&1 || { cat build/datasheet_samples.log; exit 1; }
	$(SIGNOFF) sim -j $(JOBS) --schematic --out build/datasheet_shares doc/datasheet.toml shares startup_device --corner $(subst $(space),$(comma),$(LOCKED)) --samples 0 > build/datasheet_shares.log 2>&1 || grep -q '^Not a sign-off' build/datasheet_shares.log || { cat build/datasheet_shares.log; exit 1; }
	tclsh doc/plots.tcl pbuf build/datasheet/spec build/mismatch/spec/offset doc
	tclsh doc/tables.tcl build/datasheet build/datasheet_samples build/mismatch build/datasheet_shares build/crossings > doc/characteristics.rst

# the trimmed version's benches and the kick of both buffers at the five corners, then their
# plots and tables; it needs the run of make trim
TRIMMED_DATASHEET_BENCHES := trim_range trim_steps loop offset noise model kick

datasheet_trimmed: layout
	@command -v gnuplot > /dev/null || { echo "make datasheet_trimmed: gnuplot is missing, install it with apt-get install gnuplot-nox"; exit 1; }
	@test -f build/trim.log || { echo "make datasheet_trimmed: run make trim first, the histogram needs its samples"; exit 1; }
	$(SIGNOFF) sim -j $(JOBS) --out build/datasheet_kick doc/datasheet.toml kick --corner $(subst $(space),$(comma),$(LOCKED)) --samples 0 > build/datasheet_kick.log 2>&1 || grep -q '^Not a sign-off' build/datasheet_kick.log || { cat build/datasheet_kick.log; exit 1; }
	$(SIGNOFF) sim -j $(JOBS) --out build/datasheet_trimmed doc/datasheet_trimmed.toml $(TRIMMED_DATASHEET_BENCHES) --corner $(subst $(space),$(comma),$(LOCKED)) --samples 0 > build/datasheet_trimmed.log 2>&1 || grep -q '^Not a sign-off' build/datasheet_trimmed.log || { cat build/datasheet_trimmed.log; exit 1; }
	tclsh doc/plots.tcl trimmed build/datasheet_kick/spec build/datasheet_trimmed/spec build/trim/spec/search doc
	tclsh doc/trimmed.tcl build/datasheet_trimmed build/datasheet_kick build/trim > doc/trimmed.rst

# power-down at the five corners and the kick's budget, then their table and the wake plot; the
# budget needs the model runs of make datasheet and the kick runs of make datasheet_trimmed
POWERDOWN_BENCHES := off off_out wake

datasheet_powerdown: layout
	@command -v gnuplot > /dev/null || { echo "make datasheet_powerdown: gnuplot is missing, install it with apt-get install gnuplot-nox"; exit 1; }
	@test -f build/datasheet/spec/model/typ/command.log || { echo "make datasheet_powerdown: run make datasheet first, the kick budget needs its model runs"; exit 1; }
	@test -f build/datasheet_kick/spec/kick/typ/post.log || { echo "make datasheet_powerdown: run make datasheet_trimmed first, the kick budget needs its kick runs"; exit 1; }
	$(SIGNOFF) sim -j $(JOBS) --out build/datasheet_powerdown signoff/pbuf_powerdown.toml $(POWERDOWN_BENCHES) --corner $(subst $(space),$(comma),$(LOCKED)) --samples 0 > build/datasheet_powerdown.log 2>&1 || grep -q '^Not a sign-off' build/datasheet_powerdown.log || { cat build/datasheet_powerdown.log; exit 1; }
	$(SIGNOFF) sim -j $(JOBS) --out build/datasheet_enable doc/datasheet.toml enable --corner $(subst $(space),$(comma),$(LOCKED)) --samples 0 > build/datasheet_enable.log 2>&1 || grep -q '^Not a sign-off' build/datasheet_enable.log || { cat build/datasheet_enable.log; exit 1; }
	tclsh doc/plots.tcl powerdown build/datasheet_powerdown/spec doc
	tclsh doc/powerdown.tcl build/datasheet_powerdown build/datasheet_enable > doc/powerdown.rst
	tclsh doc/kick_budget.tcl build/datasheet build/datasheet_kick > doc/kick_budget.rst

# the old and the new form of the model on the same Icarus bench, and the ratio of their CPU times
model-speed:
	tclsh tests/model_reference/speed.tcl build/model_speed

test: unit signoff

unit:
	tclsh tests/all.tcl

# every configuration side by side on the cores, each into its own log, then the logs in order
signoff: layout
	@rm -rf build/signoff_logs && mkdir -p build/signoff_logs
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  { $(SIGNOFF) run -j $(JOBS) $$config > build/signoff_logs/$$name.log 2>&1; \
	    echo $$? > build/signoff_logs/$$name.status; } & \
	done; \
	wait
	@status=0; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  cat build/signoff_logs/$$name.log; \
	  test "$$(cat build/signoff_logs/$$name.status)" = 0 || status=1; \
	done; \
	exit $$status

clean:
	rm -rf build spec
