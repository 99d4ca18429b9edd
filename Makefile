# ------------------------------------------------------------------------------
# Makefile    builds, benches and tests of the sustz front end
# ------------------------------------------------------------------------------

SIGNOFF ?= signoff
CONFIG  := signoff/sustz.toml

.PHONY: all channel signoff clean

all: rtl gmid layout

include mk/python.mk
include mk/rtl.mk
include mk/bias.mk
include mk/review.mk
include mk/layout.mk
include mk/datasheet.mk
include mk/flow.mk

# ---- Whole channel at typical --------------------------------------------------

channel: rtl layout
	$(SIGNOFF) sim $(CONFIG) channel --corner tt

# ---- Sign-off ------------------------------------------------------------------

signoff: all
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
