# Kasdel pixel channel

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
CELLS := photoreceptor source_follower cc_pga delta_modulator comparator handshake
NETLISTS := $(patsubst %,build/%.spice,$(CELLS))
RTL := rtl/aer_ack_cosim.sv rtl/aer_ack.sv
CONFIG := signoff/kasdel.toml

.PHONY: all netlists cosim model function logic flow layout picture plots test check crossed nodeset model-records clean
all: netlists cosim model function

netlists: $(NETLISTS)

cosim: build/aer_ack.so

model: build/kasdel_channel.osdi

# xschem exits 1 with no netlist where HOME has no .xschem folder
build/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build "$(HOME)/.xschem"
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(abspath build) $*.sch
	@test -s $@ && grep -q '^\.subckt $* ' $@

# vlnggen names the object after the first .v source, so with only .sv
# sources it writes ".so"
build/aer_ack.so: $(RTL)
	@rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen $(abspath $(RTL)) > vlnggen.log 2>&1
	@test -s build/cosim/.so || { cat build/cosim/vlnggen.log; exit 1; }
	mv build/cosim/.so $@

build/kasdel_channel.osdi: model/kasdel_channel.va
	@mkdir -p build
	openvaf $< -o $@
	@test -s $@

layout: build/layout/cc_pga.gds

build/layout/%.gds: layout/%.py
	@mkdir -p build/layout && rm -f $@
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r $< -rd out=$@
	@test -s $@

# the committed picture in doc/, redrawn only on request
picture:
	@mkdir -p build/layout
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/cc_pga.py \
	  -rd out=build/layout/cc_pga.gds -rd png=doc/cc_pga_layout.png

function: netlists cosim model
	signoff sim $(CONFIG) function --corner tt

logic:
	tclsh rtl/run_logic.tcl

# acknowledge logic through the stock OpenROAD flow, into build/flow
flow:
	tclsh flow/run.tcl

test:
	tclsh tests/run.tcl

check: netlists cosim model layout test
	signoff run signoff/cc_pga.toml
	signoff run $(CONFIG)

# datasheet plots from the run folder of a whole signoff run, outside CI
# (gnuplot); RUN=build/signoff/kasdel by default
RUN ?= build/signoff/kasdel
plots:
	tclsh doc/plots.tcl $(RUN) doc

# each block's shortest bench at the crossed corners, outside CI; the
# results are kept in doc/crossed_corners.rst
crossed: netlists cosim
	signoff run corners/crossed.toml

# operating-point guesses for theta_high, whose mismatch samples often find
# no operating point without them
nodeset: netlists cosim model
	rm -rf build/nodeset
	# sim exits 1 on any missed row; the run folder is all we need, and the
	# script below fails on its own if the run left no deck
	-signoff sim $(CONFIG) theta_high --corner tt --samples 0 --out build/nodeset
	tclsh benches/nodeset.tcl build/nodeset/spec/theta_high/tt benches/parts/theta_high_nodeset.inc

# the model's long records (event rate against sinusoid frequency and
# amplitude) at tt, outside CI; the results are kept in doc/model_records.rst
model-records: netlists cosim model
	rm -rf build/model_records
	# sim exits 1 on a missed row; its run folder is the input, and the
	# script fails on its own if the run left no fitted card
	-signoff sim $(CONFIG) model_sine --corner tt --out build/model_records
	tclsh benches/model_records.tcl build/model_records/spec/model_sine/tt build/model_records/records.txt

clean:
	rm -rf build
