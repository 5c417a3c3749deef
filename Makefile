# Obline distributed-amplifier labs.
#   make grade [LAB=3] [SUB=path] [CORNERS=tt,ff,ss] [QUICK=1]
#                                                     grade a submission (default: Lab 3's reference)
#   make test                                         every test; ends with "N passed, N failed"
#   make deps                                         install what a fresh machine lacks (as root)
LAB ?= 3
SUB ?= $(firstword $(wildcard labs/$(LAB)-*/ref))
CORNERS ?=
QUICK ?=
DEB_PACKAGES = tcllib gnuplot-nox

.PHONY: deps grade test clean
deps:
	@missing=""; for p in $(DEB_PACKAGES); do \
	  dpkg -s $$p >/dev/null 2>&1 || missing="$$missing $$p"; done; \
	if [ -n "$$missing" ]; then \
	  if [ "$$(id -u)" = 0 ]; then \
	    echo "installing:$$missing"; \
	    (apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $$missing) >/dev/null; \
	  else echo "missing Debian packages:$$missing (run make deps as root)"; exit 1; fi; fi
	@for t in tclsh ngspice magic netgen; do command -v $$t >/dev/null || { echo "missing tool $$t (machine image)"; exit 1; }; done
	@test -d $${PDK_ROOT:-/opt/pdk}/sky130A || { echo "sky130A kit not found under PDK_ROOT"; exit 1; }

# hand-over views (symbols, LEF, Verilog-A, datasheets): make views, make views-test
include mk/views.mk

grade: deps
	tclsh bin/dalab grade $(LAB) $(SUB) $(if $(CORNERS),--corners $(CORNERS)) $(if $(QUICK),--quick)

test: deps
	tclsh tests/run.tcl

clean:
	rm -rf build
