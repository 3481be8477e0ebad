# wiscap build, checks and sign-off

PYTHON ?= python3
# Import the package from this folder, so that a patched copy runs its own code
WISCAP = PYTHONPATH=$(CURDIR) $(PYTHON) -m wiscap.cli
KITS = sky130 sg13g2

# Designs on each kit; the converter is drawn on SKY130 first
DESIGNS_sky130 = primitives cvc
DESIGNS_sg13g2 = primitives

.PHONY: all build extract check signoff test

all: build extract check signoff

build:
	$(foreach kit,$(KITS),$(foreach design,$(DESIGNS_$(kit)),$(WISCAP) build $(design) --kit $(kit) && )) true

# Each kit's extraction goes to its own folder, since both kits draw cells of the same names
extract:
	for kit in $(KITS); do signoff extract signoff/primitives_$$kit.toml --to build/$$kit/extracted || exit 1; done

# ONLY=guardring (or centroid, balance, sizes, nets, dummies) runs one check alone
check:
	for kit in $(KITS); do $(WISCAP) check primitives --kit $$kit $(if $(ONLY),--only $(ONLY)) || exit 1; done

# Run the configurations one after another, since each spreads over every core
signoff:
	$(foreach kit,$(KITS),$(foreach design,$(DESIGNS_$(kit)),signoff run signoff/$(design)_$(kit).toml && )) true

test:
	$(PYTHON) -m pytest tests
