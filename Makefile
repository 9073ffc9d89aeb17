# enamel-grid and the UWB pulse generator

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

CARGO ?= cargo
PYTHON ?= python3
CONFIG := signoff/uwb_pg.toml

.PHONY: all views fault-views fault-times update-views test unit signoff pending ring-cost clean

all: views

# Build every view from the Rust description
views:
	$(CARGO) run --quiet --release -p uwb-pg -- build

# Build a planted fault's views in its own cargo target folder
# Seed the folder afresh from target/ at every build, because a folder shared
# between faults once handed a fault a stale build. Keep every path relative,
# since signoff runs the build in its own copy of the project.
fault-views:
	@case "$(FAULT)" in ""|*[!A-Za-z0-9_-]*) echo "fault-views: FAULT must name the fault, not '$(FAULT)'"; exit 1;; esac
	@command -v $(CARGO) >/dev/null || { echo "fault-views: $(CARGO) is missing"; exit 1; }
	@start=$$(date +%s); folder=build/cargo/$(FAULT); \
	rm -rf $$folder && mkdir -p $$folder || exit 1; \
	if [ -d target ]; then cp -a target/. $$folder/ || exit 1; else echo "fault-views: no target/ to seed from"; fi; \
	status=0; CARGO_TARGET_DIR=$$folder $(CARGO) run --quiet --release -p uwb-pg -- build || status=$$?; \
	echo "fault build $(FAULT): $$(( $$(date +%s) - start )) s"; exit $$status

# Copy fresh views over the committed ones after a deliberate change
update-views: views
	cp build/lef/*.lef build/spice/*.spice views/

# Run the library's tests and the measures' tests
unit:
	$(CARGO) test --quiet --workspace
	$(PYTHON) -m unittest discover -s tests -v
	$(PYTHON) -m unittest discover -s benches/study -p 'test_*.py' -v

# Run the whole sign-off and print the open items whatever its verdict
signoff: views
	@status=0; signoff run $(CONFIG) || status=$$?; \
	$(MAKE) --no-print-directory fault-times pending; exit $$status

# Print how long each planted fault's build took in the last sign-off run
fault-times:
	@echo "Fault builds:"
	@grep -h "^fault build" build/signoff/uwb_pg/faults/*/build.log 2>/dev/null || echo "  no fault build log in build/signoff/uwb_pg/faults"

# Extract the ring and print its node wiring and what the wiring costs f0 at ss
ring-cost: views
	signoff extract $(CONFIG) pg_ring
	$(PYTHON) scripts/ring_cost.py --corner ss build/extracted/pg_ring.spice

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

test: views unit signoff

clean:
	rm -rf build
