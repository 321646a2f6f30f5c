VENV ?= .venv
PYTHON := $(VENV)/bin/python
UV_VENV := build/tools
UV := $(UV_VENV)/bin/uv
UV_VERSION := 0.13.15
# run the tree's own package, also in a copy of the project
PAIREDRAIL := $(PYTHON) -m pairedrail.cli
CELLS ?= bl_buf bl_nand2
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export UV_SYSTEM_CERTS ?= true

# Python 3.12 from PATH, else from the machine's pyenv; pyenv's shims give sys.executable the real path
ifndef PY312
PY312 := $(shell for python in "$$(command -v python3.12)" $${PYENV_ROOT:-/root/.pyenv}/versions/3.12*/bin/python3.12; do \
	[ -x "$$python" ] && "$$python" -c 'import sys; assert sys.version_info[:2] == (3, 12); print(sys.executable)' \
	2>/dev/null && break; done)
endif

.PHONY: venv template vth layout benches build check test signoff clean

venv: $(VENV)/.done

# Debian's python3 refuses pip installs, so uv goes into a venv of the chosen Python's own.
# uv reads the machine's certificate store, as pip does here.
$(VENV)/.done: pyproject.toml
	@[ -n "$(PY312)" ] || { echo "no Python 3.12 on PATH or under pyenv; give its path as PY312=..." >&2; exit 1; }
	[ -x $(UV) ] || { $(PY312) -m venv --clear $(UV_VENV) && $(UV_VENV)/bin/pip install -q uv==$(UV_VERSION); }
	$(UV) venv -q --allow-existing -p $(PY312) $(VENV)
	VIRTUAL_ENV=$(VENV) $(UV) pip install -q -e .
	VIRTUAL_ENV=$(VENV) $(UV) pip install -q --no-deps ihp-gdsfactory==2.0.1
	touch $@

template: venv
	$(PAIREDRAIL) template --out template.yaml

vth: venv
	$(PAIREDRAIL) vth --corner tt --corner ss

layout: venv
	$(PAIREDRAIL) layout $(CELLS)

benches: venv
	$(PAIREDRAIL) benches --out-dir benches --cells $(CELLS)

# signoff's rebuilt check compares what this writes into build/ with the committed files
build: venv
	mkdir -p build/benches
	rm -f build/template.yaml
	$(PAIREDRAIL) template --out build/template.yaml
	$(PAIREDRAIL) vth --corner tt --corner ss --template build/template.yaml
	$(PAIREDRAIL) benches --out-dir build/benches --cells $(CELLS)
	$(PAIREDRAIL) layout $(CELLS) --gds-dir build/gds --lef-dir build/lef
	rm -rf build/variants && mkdir -p build/variants
	$(PYTHON) benches/sizing/write_variants.py --folder build/variants

check: venv
	@start=$$(date +%s); status=0; $(VENV)/bin/pytest -q || status=$$?; \
	echo "tests took $$(( $$(date +%s) - start )) s"; exit $$status
	@start=$$(date +%s); status=0; signoff run signoff/pairedrail.toml || status=$$?; \
	echo "signoff took $$(( $$(date +%s) - start )) s"; exit $$status

test: venv
	$(VENV)/bin/pytest -q

signoff:
	signoff run signoff/pairedrail.toml

clean:
	rm -rf build
