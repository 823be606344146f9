# ------------------------------------------------------------------------------
# Makefile    set-up, main job and tests of abceff
# ------------------------------------------------------------------------------

ABCEFF := bin/abceff
JOBS   ?= $(shell nproc)

.PHONY: deps run test sample signoff clean

# tools and packages
deps:
	@sh tests/deps.sh

# main job: the three cells at both corners, judged by signoff
run: deps
	$(ABCEFF) lib -jobs $(JOBS)
	signoff run signoff/abceff.toml
	$(ABCEFF) report signoff

# tests, the CI sample and the whole signoff run
test: deps
	@sh tests/check.sh $(JOBS)

# the CI sample alone, rebuilt into build/liberty
sample:
	$(ABCEFF) lib -cells nand3_1 -out build/liberty -jobs $(JOBS)

signoff:
	signoff run signoff/abceff.toml

clean:
	rm -rf build
