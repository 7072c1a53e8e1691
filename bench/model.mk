# recorded runs of the real-number model; each writes files under model/

MODEL_OUT := build/model
MODEL_CORNERS := tt ss_hot ss_cold ff_cold
MODEL_RECORD := $(PYTHON) bench/model_record.py
MODEL_JOBS ?= 4

.PHONY: model-params model-sweep model-interp

# the model bench at the four corners, MODEL_JOBS at a time. signoff sim exits 1 when a row misses,
# so the record fails instead on any corner whose run wrote no parameter file
model-params: deps all
	rm -rf $(MODEL_OUT)/params
	-signoff sim signoff/renvar.toml model --corner $(subst $(space),$(comma),$(MODEL_CORNERS)) -j $(MODEL_JOBS) \
		--out $(MODEL_OUT)/params
	$(MODEL_RECORD) --target $@ params --runs $(MODEL_OUT)/params --corners $(MODEL_CORNERS)

# every code on the model at every corner, and the transistor points of the same files
model-sweep: deps rtl
	$(MODEL_RECORD) --target $@ sweep --corners $(MODEL_CORNERS)

# every code on transistors at tt in one stepped run, against the bench's codes of that run
# and against the recorded parameter file
model-interp: deps all
	rm -rf $(MODEL_OUT)/interp
	signoff sim bench/model_interp.toml model_direct --corner tt --out $(MODEL_OUT)/interp
	$(MODEL_RECORD) --target $@ interp --params model/params/tt.txt \
		--direct $(MODEL_OUT)/interp/spec/model_direct/tt/transistor_all_codes.csv \
		--out model/records/model_interp.csv
