# -----------------------------------------------------------------------------
# model.mk    Read-path model records, outside CI
# -----------------------------------------------------------------------------

.PHONY: model-margin model-energy

MODEL_OUT     = build/model
MODEL_JOBS   ?= 2
SPREAD_DRAWS ?= 20

# A missed row ends signoff sim with status 1, so those runs are allowed to
# fail. tahsel.model_records then refuses any run that did not finish. The
# offset bench resolves nothing within its SAE pulse at 1.4 V, so its spread
# at 1.5 V serves both supplies.
model-margin: deps all
	mkdir -p $(MODEL_OUT)
	-$(SIGNOFF) sim -j $(MODEL_JOBS) $(CONFIG) model --corner slow --out $(MODEL_OUT)/slow
	-$(SIGNOFF) sim -j $(MODEL_JOBS) $(CONFIG) model --corner slow --at vdd=1.4 --out $(MODEL_OUT)/slow_1v4
	-$(SIGNOFF) sim -j $(MODEL_JOBS) $(CONFIG) model_spread --corner slow --samples $(SPREAD_DRAWS) \
		--out $(MODEL_OUT)/spread_slow
	-$(SIGNOFF) sim -j $(MODEL_JOBS) $(CONFIG) model_spread --corner slow --at vdd=1.4 --samples $(SPREAD_DRAWS) \
		--out $(MODEL_OUT)/spread_slow_1v4
	-$(SIGNOFF) sim -j $(MODEL_JOBS) $(CONFIG) sa_offset --corner slow --samples 100 --out $(MODEL_OUT)/sa_offset_slow
	$(PYTHON) -m tahsel.model_records margin $(MODEL_OUT)

model-energy: deps all
	mkdir -p $(MODEL_OUT)
	-$(SIGNOFF) sim -j 1 $(CONFIG) model --corner tt --out $(MODEL_OUT)/tt
	$(PYTHON) -m tahsel.model_records energy $(MODEL_OUT)
	$(PYTHON) doc/plot_model.py $(MODEL_OUT)/energy.csv doc/model_energy.png
