# ----------------------------------------------------------------------------
# Makefile  --  build, simulate and sign off MELSI
# ----------------------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/melsi.toml
REVIEW  := review/review.toml
CORNER  ?= tt
BUILD   := build
LIMITS  := signoff/melsi.limits.toml
CORNERS ?= all
CELL    ?= ncopier

RTL     := rtl/melsi_control.sv
COSIM   := benches/melsi_control_cosim.sv
VVP     := $(BUILD)/rtl/melsi_control.vvp
SEQ     := benches/transfer_sequencer.sv
SEQ_VVP := $(BUILD)/rtl/transfer_sequencer.vvp

.PHONY: all rtl sim test pytest signoff pending bench bench-review layout clean tables size
.PHONY: review-headroom review-switch review-rails review-noise review-cputime

all: rtl

# control for d_cosim
rtl: $(VVP) $(SEQ_VVP)

$(VVP): $(RTL) $(COSIM)
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $(RTL) $(COSIM)

# bench sequencer of the transfer bench
$(SEQ_VVP): $(SEQ)
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s transfer_sequencer_cosim -o $@ $(SEQ)

# copier core layout, drawn from the block netlists every time (under a second)
layout:
	$(PYTHON) layout/copiers.py --spice spice --out $(BUILD)/layout

# picture of the core for the documentation
doc/core_layout.png: layout/copiers.py layout/netlist.py spice/ncopier.spice spice/pcopier.spice spice/routing.spice spice/core.spice
	$(PYTHON) layout/copiers.py --spice spice --out $(BUILD)/layout --png $@

# eight DC levels at typical, the 8 MHz point alone
sim: rtl
	signoff sim $(REVIEW) adc_dc --corner tt
	@cat $(BUILD)/signoff/review.sim.adc_dc/spec/adc_dc/tt/post.log

# one bench at one corner while designing: make bench BENCH=transfer CORNER=ss_hot
bench: rtl
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

bench-review: rtl
	signoff sim $(REVIEW) $(BENCH) --corner $(CORNER)

# runs of the design review, each at its own corners, from review/review.toml
# (not run by CI); crossings: make bench-review BENCH=levels CORNER=ff_hot_low
review-headroom: rtl
	for corner in ss_cold ss_hot tt; do signoff sim $(REVIEW) review_headroom --corner $$corner; done

review-switch:
	for corner in ss_cold ff_cold; do signoff sim $(REVIEW) review_switch --corner $$corner; done

review-rails:
	signoff sim $(REVIEW) review_rails --corner ss_cold

review-noise:
	for corner in ss_hot ss_cold; do signoff sim $(REVIEW) review_noise --corner $$corner; done

review-cputime: rtl
	/usr/bin/time -f "adc_dc at ss_hot: %U s of CPU, %e s of wall time" \
		signoff sim $(CONFIG) adc_dc --corner ss_hot

# ----------------------------------------------------------------------------
# Sizing
# ----------------------------------------------------------------------------

# CORNERS=all takes the corners of the locked limits; or a list, CORNERS=tt,ss_hot
comma := ,
ifeq ($(CORNERS),all)
TABLE_CORNERS := $(shell $(PYTHON) -c 'import tomllib; print(" ".join(c["name"] for c in tomllib.load(open("$(LIMITS)", "rb"))["corner"]))')
else
TABLE_CORNERS := $(subst $(comma), ,$(CORNERS))
endif
TABLE_STAMPS := $(TABLE_CORNERS:%=$(BUILD)/tables/%/done)

# device tables, two corners at a time
tables:
	$(MAKE) -j2 $(TABLE_STAMPS)

$(BUILD)/tables/%/done: melsi/tables.py
	signoff sim $(REVIEW) tables --corner $* --out $(BUILD)/signoff/tables.$*
	mkdir -p $(dir $@)
	cp $(BUILD)/signoff/tables.$*/spec/tables/$*/*.csv $(dir $@)
	touch $@

# sized devices of one copier and its figures at each corner: make size CELL=pcopier
size: tables
	mkdir -p $(BUILD)/size
	$(PYTHON) -m melsi.size $(CELL) --tables $(BUILD)/tables --corners "$(TABLE_CORNERS)" \
		--spice $(BUILD)/size/$(CELL).spice --report $(BUILD)/size/$(CELL).txt

# what CI runs: every configuration in signoff/, then the open items
test: pytest
	status=0; $(MAKE) signoff || status=$$?; $(MAKE) pending; exit $$status

pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl layout
	status=0; for config in signoff/copiers.toml $(CONFIG); do \
		signoff run $$config || status=1; done; exit $$status

pending:
	@echo "---- signoff/pending ----"
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
