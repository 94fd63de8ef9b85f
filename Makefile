# PEWMOD build: leaf netlists from xschem, the sequencer from RTL, then sign-off.

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LIBERTY  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
PYTHON   ?= python3
PYTHON_EXE ?= $(PYTHON)
CDL      := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl

LEAVES   := bias integ1 integ2 comp clkgen
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
SUBSHEETS := $(wildcard xschem/*.sch xschem/*.sym)

MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all netlists seq layout picture figures test rules logic flow signoff crossings pd-start model-sweep model-spectrum clean

all: netlists seq layout

netlists: $(NETLISTS)

# The kit's symbols resolve only with PDK set to this kit, and xschem needs ~/.xschem to exist.
build/xschem/%.spice: xschem/%.sch $(SUBSHEETS)
	@mkdir -p $(@D) $(HOME)/.xschem
	cd xschem && PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(abspath $(@D)) $(notdir $<)
	@if grep -q 'IS MISSING' $@; then echo "$@: a symbol is missing"; rm -f $@; exit 1; fi
	@grep -qi '^\.subckt $*\b' $@ || { echo "$@: no .subckt $*"; rm -f $@; exit 1; }

# integ1 and integ2 are typed out by a script from its device lists
xschem/integ1.sch xschem/integ2.sch &: xschem/integ_sch.py
	$(PYTHON) xschem/integ_sch.py xschem

# integ1 drawn by the kit's generators from one Magic script; the cap_cmim units take no 'guard'
# (it would make them cap_rfcmim) and there is no rppd, so the GDS needs no post-step
layout: build/layout/integ1.gds

build/layout/integ1.gds: layout/integ1.tcl
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/integ1.tcl > build/layout/integ1.log 2>&1 \
	  || { tail -20 build/layout/integ1.log; exit 1; }
	@test -s $@ || { echo "$@: not written"; exit 1; }

picture: doc/integ1_layout.png

doc/integ1_layout.png: build/layout/integ1.gds layout/picture.py
	$(PYTHON_EXE) layout/picture.py $< $@

# the datasheet's transistor plots, from the records of a sign-off run (RUNS: its spec folder, or a
# `signoff sim` folder such as build/signoff/pewmod.sim.wake/spec)
RUNS ?= build/signoff/pewmod/spec

figures:
	$(PYTHON) -m pewmod.figures wake $(RUNS)/wake/tt_1v20_27c doc/wake_tt.png
	$(PYTHON) -m pewmod.figures ramp $(RUNS)/comp_ramp/tt_1v20_27c doc/comp_ramp_tt.png

seq: build/seq/seq.spice

SYNTH := read_slang rtl/pewmod_seq.sv; hierarchy -check -top pewmod_seq; synth -top pewmod_seq -flatten; \
  dfflibmap -liberty $(LIBERTY); abc -liberty $(LIBERTY); \
  hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; opt_clean -purge; \
  stat -liberty $(LIBERTY); write_json build/seq/seq.json; write_verilog -noattr build/seq/seq.v

build/seq/seq.spice: rtl/pewmod_seq.sv pewmod/seq_netlist.py
	@mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -l build/seq/synth.log -p '$(SYNTH)'
	$(PYTHON) -m pewmod.seq_netlist build/seq/seq.json $(CDL) > $@.tmp && mv $@.tmp $@

test:
	$(PYTHON) -m pytest -q tests

# LU.b and wide-metal spacing on the drawn first integrator; a missing GDS fails
rules:
	$(PYTHON) -m pewmod.layout_rules build/layout/integ1.gds --top integ1 \
	  --layer-map $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp

# The sequencer's self-checking bench and reset test in Icarus (log in build/logic/)
logic:
	$(PYTHON) -m pewmod.logic_bench

# The sequencer through the kit's stock OpenROAD flow, timed at the slow and fast corners (work folder
# build/flow/)
flow:
	$(PYTHON) -m pewmod.logic_flow

signoff: all
	signoff run signoff/pewmod.toml

# Each block's shortest bench at the crossings of benches/crossings.toml, outside CI; one log a run in
# build/crossings/. CROSS_BENCHES may name more (comp_ramp, wake).
CROSS_CORNERS ?= ss_1v32_0c ss_1v08_70c ff_1v08_70c ff_1v32_0c ss_1v08_0c_bcs ff_1v32_70c_wcs
CROSS_BENCHES ?= bias_start ota1_loop ota2_loop

crossings: all
	@mkdir -p build/crossings
	@for corner in $(CROSS_CORNERS); do for bench in $(CROSS_BENCHES); do \
	  echo "== $$bench $$corner"; \
	  signoff sim benches/crossings.toml $$bench --corner $$corner > build/crossings/$$bench.$$corner.log 2>&1; \
	  for log in run command; do cp build/signoff/crossings.sim.$$bench/spec/$$bench/$$corner/$$log.log build/crossings/$$bench.$$corner.$$log.log 2>/dev/null; done; \
	  grep -E '^row |^Not a sign-off' build/crossings/$$bench.$$corner.log || tail -3 build/crossings/$$bench.$$corner.log; \
	done; done

# The whole-circuit decks' power-down start (benches/pd_start.sp, committed): the power-down operating
# point of benches/pd_op.sp at the three sign-off corners, outside CI, then the nodesets written from it
PD_CORNERS := tt_1v20_27c ss_1v08_0c ff_1v32_70c

pd-start: all
	@for corner in $(PD_CORNERS); do \
	  signoff sim benches/pd_start.toml pd_op --corner $$corner > build/pd_op.$$corner.log 2>&1 \
	    || { tail -5 build/pd_op.$$corner.log; exit 1; }; \
	  mkdir -p build/pd_start/$$corner; \
	  cp build/signoff/pd_start.sim.pd_op/spec/pd_op/$$corner/pd_op.raw build/pd_start/$$corner/; \
	done
	$(PYTHON) -m pewmod.pd_start write build/pd_start > benches/pd_start.sp.tmp && mv benches/pd_start.sp.tmp benches/pd_start.sp

# The model's datasheet curves, on the parameter set that a model_sndr run characterised at the worst
# corner (RUNS as for figures)
MODEL_PARAMS ?= $(RUNS)/model_sndr/ff_1v32_70c/params.json

model-sweep:
	$(PYTHON) -m pewmod.model_plots sweep --params $(MODEL_PARAMS) --out doc/model_sweep.png

model-spectrum:
	$(PYTHON) -m pewmod.model_plots spectrum --params $(MODEL_PARAMS) --out doc/model_spectrum.png

clean:
	rm -rf build
