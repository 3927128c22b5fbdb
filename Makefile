# gm-C channel filter

CONFIG := signoff/gmc_filter.toml
CORNER ?= tt

.PHONY: sim test unit signoff pending clean

# function and 40 MHz setting at one corner
sim:
	signoff sim $(CONFIG) function --corner $(CORNER)
	signoff sim $(CONFIG) tuned40 --corner $(CORNER)

# unit tests, then every configuration whole
test: unit signoff

unit:
	python3 -m pytest -q tests

signoff: pending
	@for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
