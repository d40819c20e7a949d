PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
KLAYOUT ?= klayout
SAMPLES ?= 300
export PDK_ROOT

SIZES := design/sizes.toml
CELLS := lo_polyphase
NETLISTS := $(CELLS:%=cells/%.spice)
LAYOUTS := $(CELLS:%=build/gds/%.gds)

.PHONY: size netlist layout build extract test signoff mc crossings clean

size:
	$(PYTHON) -m marginsizer.cli size

netlist:
	$(PYTHON) -m marginsizer.cli netlist --sizes $(SIZES)

build/gds/%.gds: layout/%.py $(SIZES)
	@mkdir -p $(@D)
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r $< -rd sizes=$(SIZES) -rd gds=$@

layout: $(LAYOUTS)

build: netlist layout

extract: build
	signoff extract signoff/polyphase.toml $(CELLS)

test: extract
	$(PYTHON) -m pytest -q

signoff: build
	signoff run signoff/polyphase.toml

mc: build
	signoff sim signoff/polyphase.toml iq --samples $(SAMPLES)

crossings: extract
	$(PYTHON) benches/crossings.py

clean:
	rm -rf build
