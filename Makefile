# PEWMOD build: leaf netlists from xschem, the sequencer from RTL, then sign-off.

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LIBERTY  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
PYTHON   ?= python3
CDL      := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl

LEAVES   := bias integ1 integ2 comp clkgen
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
SUBSHEETS := $(wildcard xschem/*.sch xschem/*.sym)

.PHONY: all netlists seq test rules signoff clean

all: netlists seq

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

signoff: all
	signoff run signoff/pewmod.toml

clean:
	rm -rf build
