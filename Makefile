# iffy-chain: build every cell, route the chain block and sign off

PYTHON ?= .venv/bin/python
CELLS ?= BSFF_X1 MAJ3_X1 SYNCGEN_X1
CONFIG = signoff/iffy.toml

# pyenv's shims need a pyenv home, so its 3.12 is taken from the folder that the pyenv command lives in
PYENV_VERSIONS = $(abspath $(dir $(realpath $(shell command -v pyenv)))/../versions)
PYTHON312 ?= $(firstword $(wildcard $(PYENV_VERSIONS)/3.12*/bin/python3.12) $(shell command -v python3.12))
PACKAGES = 'gdsfactory==9.51.0' 'klayout==0.30.12' 'gplugins[sax]==2.1.5' 'pdk-schema==0.3.0' 'scikit-rf==1.13.0' 'pytest==9.2.0' 'pytest-xdist==3.9.0'

.PHONY: all setup cells views block block-reports signoff test clean

all: cells block signoff

# Python 3.12 venv. ihp-gdsfactory goes in with --no-deps because it requires gdsfactoryplus, which we do not use.
setup:
	$(PYTHON312) -c 'import sys; assert sys.version_info[:2] == (3, 12), sys.version'
	rm -rf .venv
	$(PYTHON312) -m venv .venv
	.venv/bin/python -m pip install -q uv
	.venv/bin/uv pip install -q --python .venv/bin/python $(PACKAGES)
	.venv/bin/uv pip install -q --python .venv/bin/python --no-deps ihp-gdsfactory==2.0.1
	.venv/bin/uv pip install -q --python .venv/bin/python --no-deps -e .

# fresh views under build/ only; the committed ones are what signoff compares them with
cells:
	$(PYTHON) -m iffy_chain.cli cells build $(CELLS) --keep-committed

# rebuild and update the committed views and reports/cells.md
views:
	$(PYTHON) -m iffy_chain.cli cells build $(CELLS)

# chain block from the fresh views, with its reports under build/reports
block:
	IFFY_CELLS="$(CELLS)" IFFY_LEF_DIR=$(CURDIR)/build/lef IFFY_LIB_DIR=$(CURDIR)/build/lib \
	IFFY_COMMAND="make block" PYTHON=$(PYTHON) bash block/run.sh

# Chain block from the committed LEF and Liberty, with its reports under reports/. Run it on a clean tree once the
# views of `make views` are committed; the GDS comes from build/gds of the same build.
block-reports:
	IFFY_CELLS="$(CELLS)" IFFY_LEF_DIR=$(CURDIR)/lef IFFY_LIB_DIR=$(CURDIR)/lib IFFY_REPORTS=$(CURDIR)/reports \
	IFFY_COMMAND="make block-reports" PYTHON=$(PYTHON) bash block/run.sh

signoff:
	signoff run $(CONFIG)

# one pytest process for each core that this process may run on; the tests that import the plugin share one
test:
	$(PYTHON) -m pytest -q -n auto --dist loadgroup

clean:
	rm -rf build
