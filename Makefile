# gm-C channel filter

CONFIG := signoff/gmc_filter.toml
CORNER ?= tt
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3
GDS := build/layout/gmc_core.gds

.PHONY: sim test unit signoff pending layout png clean

# function and 40 MHz setting at one corner
sim:
	signoff sim $(CONFIG) function --corner $(CORNER)
	signoff sim $(CONFIG) tuned40 --corner $(CORNER)

# unit tests, then every configuration whole
test: unit signoff

unit:
	python3 -m pytest -q tests

signoff: pending layout
	@for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# draw the core; Magic reads no console input here, so a script error leaves no GDS
layout:
	rm -f $(GDS)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/gmc_core.tcl < /dev/null
	test -s $(GDS)

# picture of the drawn core
png: layout
	$(PYTHON_EXE) scripts/layout_png.py $(GDS) doc/gmc_core.png

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
