# Build the library views into build/ and the committed ones in place
PY312 ?= /root/.pyenv/versions/3.12.1/bin/python
VENV ?= .venv
PYTHON := $(VENV)/bin/python
# run the tree's own package, also in a copy of the project
PAIREDRAIL := $(PYTHON) -m pairedrail.cli
CELLS ?= bl_buf
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export UV_SYSTEM_CERTS ?= true

.PHONY: venv template vth layout build check test signoff clean

venv: $(VENV)/.done

# uv reads the machine's certificate store, as pip does here
$(VENV)/.done: pyproject.toml
	command -v uv >/dev/null || python3 -m pip install -q uv
	uv venv -q --allow-existing -p $(PY312) $(VENV)
	VIRTUAL_ENV=$(VENV) uv pip install -q -e .
	VIRTUAL_ENV=$(VENV) uv pip install -q --no-deps ihp-gdsfactory==2.0.1
	touch $@

template: venv
	$(PAIREDRAIL) template --out template.yaml

vth: venv
	$(PAIREDRAIL) vth --corner tt --corner ss

layout: venv
	$(PAIREDRAIL) layout $(CELLS)

build: venv
	mkdir -p build
	rm -f build/template.yaml
	$(PAIREDRAIL) template --out build/template.yaml
	$(PAIREDRAIL) vth --corner tt --corner ss --template build/template.yaml
	cmp build/template.yaml template.yaml
	$(PAIREDRAIL) layout $(CELLS) --gds-dir build/gds --lef-dir build/lef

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
