# Pelvane

SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c
PYTHON ?= python3
CONFIG := signoff/pelvane.toml
CORNER ?= tt_027C_1v80
export PYTHONDONTWRITEBYTECODE := 1

.PHONY: all typical test deps unit signoff cn crossings clean

all: typical

# install the Python packages the measurement code imports
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# whole amplifier at one corner, with the main figures
typical: deps
	for bench in ac noise sp tran; do signoff sim $(CONFIG) $$bench --corner $(CORNER); done
	$(PYTHON) -m pelvane.summary

test: deps unit signoff

unit:
	$(PYTHON) -m pytest tests

signoff:
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config; \
	done

# Cn of both pairs over the corners; rewrites the committed plots
cn: deps
	$(PYTHON) -m pelvane.cncorners pair1 --plot docs/cn_stage1.png
	$(PYTHON) -m pelvane.cncorners pair2 --plot docs/cn_stage2.png

clean:
	rm -rf build

# crossings of the ranges, once outside CI; results are recorded in docs/crossings.md
CROSSINGS := ss_n40C_1v71_rclow,ff_n40C_1v89_rchigh,ss_085C_1v71_rclow,ff_085C_1v71_rchigh
crossings: deps
	status=0; signoff sim crossings/pelvane.toml ac noise sp tran startup pd p1db bias \
	  --corner $(CROSSINGS) --out build/crossings || status=$$?; \
	cat build/crossings/spec/table.md; exit $$status
