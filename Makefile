# Pelvane

SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c
PYTHON ?= python3
CONFIG := signoff/pelvane.toml
CORNER ?= tt_027C_1v80
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
export PYTHONDONTWRITEBYTECODE := 1

.PHONY: all typical test deps layout model unit signoff cn crossings clean \
	sweep-frequency sweep-mismatch sweep-coils sweep-neutralization sweep-package sweep-model \
	sweep-linearity sweep-p1db-long sweep-overload datasheet resistance

all: typical

# install the Python packages the measurement code imports
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# draw the core from the kit's generators into build/layout
layout:
	mkdir -p build
	$(MAGIC) layout/pelvane_core.tcl > build/layout.log 2>&1 || { cat build/layout.log; exit 1; }
	grep "^core:" build/layout.log

# compile the Verilog-A model for decks run by hand; the model bench compiles its own copy
model: build/model/pelvane.osdi

build/model/pelvane.osdi: model/pelvane.va
	mkdir -p build/model
	NO_COLOR=1 openvaf $< -o $@

# whole amplifier at one corner, with the main figures
typical: deps layout
	for bench in ac noise sp tran; do signoff sim $(CONFIG) $$bench --corner $(CORNER); done
	$(PYTHON) -m pelvane.summary

test: deps layout model unit signoff

unit:
	$(PYTHON) -m pytest tests

signoff:
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config; \
	done

# Cn of both drawn pairs over the corners; rewrites the committed plots
cn: deps layout
	$(PYTHON) -m pelvane.cncorners --plot doc/cn_stage1.png doc/cn_stage2.png

# series resistance of the core's paths and capacitance of its twin nets; rewrites the tables
# of doc/layout.md
resistance: layout
	$(MAGIC) layout/resistance.tcl > build/resistance.log 2>&1 || { cat build/resistance.log; exit 1; }
	grep "^resistance:" build/resistance.log
	signoff extract signoff/pelvane_core.toml
	$(PYTHON) layout/notes.py

# picture of the drawn core; rewrites the committed plot
picture: layout
	$${PYTHON_EXE:-python3} layout/picture.py build/layout/pelvane_core.gds doc/layout.png

clean:
	rm -rf build

# crossings of the ranges, once outside CI; results are recorded in doc/crossings.md
CROSSINGS := ss_n40C_1v71_rclow,ff_n40C_1v89_rchigh,ss_085C_1v71_rclow,ff_085C_1v71_rchigh
crossings: deps layout
	status=0; signoff sim crossings/pelvane.toml ac noise sp tran startup pd p1db bias esd padcap \
	  --corner $(CROSSINGS) --out build/crossings || status=$$?; \
	cat build/crossings/spec/table.md; exit $$status

# long sweeps, once outside CI; each records its section of doc/sweeps.md, failures too
sweep-frequency: deps layout
	$(PYTHON) -m pelvane.sweeps frequency

sweep-mismatch: deps layout
	$(PYTHON) -m pelvane.sweeps mismatch

sweep-coils: deps layout
	$(PYTHON) -m pelvane.sweeps coils

sweep-neutralization: deps layout
	$(PYTHON) -m pelvane.sweeps neutralization

# each bond wire of VDD, VSS and VSS1 from 0 to 2 nH at tt and ff_n40C_1v89
sweep-package: deps layout
	$(PYTHON) -m pelvane.sweeps package

sweep-model: deps layout
	$(PYTHON) -m pelvane.modelsweep

# linearity on the transistors at tt: section linearity_transistors, doc/p1db_transistors.csv
# and doc/p1db.png. The Verilog-A model's figures at every corner join it as a section of their own.
sweep-linearity: deps layout
	$(PYTHON) -m pelvane.linearity transistors --curve doc/p1db_transistors.csv --plot doc/p1db.png

# P1dB with each of six powers held 600 ns, and the bias nets, at tt and the compression corner,
# within 30 minutes: section p1db_long
sweep-p1db-long: deps layout
	$(PYTHON) -m pelvane.linearity long

# supply current and bias nets after a 1 us tone at -10 and 0 dBm, at tt and ff_n40C_1v89:
# section overload_recovery
sweep-overload: deps layout
	$(PYTHON) -m pelvane.overload

# results table of the datasheet from the last sign-off run of both configurations
datasheet:
	$(PYTHON) -m pelvane.datasheet
