# ------------------------------------------------------------------------------
# Makefile    set-up, main job and tests of abceff
# ------------------------------------------------------------------------------

ABCEFF := bin/abceff
JOBS   ?=
POOL   := $(if $(JOBS),-jobs $(JOBS))

.PHONY: deps run test sample check mac fixtures signoff clean

# tools and packages
deps:
	@sh tests/deps.sh

# Main job: the whole library, the CI sample from the cache, then signoff.
# The report is printed after a failed signoff run too, and the job fails
# unless both signoff and the report pass.
run: deps
	$(ABCEFF) lib $(POOL)
	$(ABCEFF) sample $(POOL)
	signoff run signoff/abceff.toml; status=$$?; \
	$(ABCEFF) report signoff && exit $$status

# tests, the CI sample and the whole signoff run
test: deps
	@sh tests/check.sh $(JOBS)

# the CI sample alone, rebuilt into build/liberty
sample:
	$(ABCEFF) sample $(POOL)

# OpenSTA's pi of every SPEF fixture against ab::pi, both corners
check:
	$(ABCEFF) check spef

# the MAC maps of tests/cases/mac with their fanout histogram and receivers
mac:
	$(ABCEFF) nets mac

# the SPEF fixtures, written afresh by their generator
fixtures:
	tclsh8.6 tests/cases/spef/generate.tcl

signoff:
	signoff run signoff/abceff.toml

clean:
	rm -rf build
