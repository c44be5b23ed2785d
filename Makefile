PYTHON ?= python3
CORNER ?= tt
TEMP ?= 100
export PDK_ROOT ?= /opt/pdk

CELLS := $(wildcard cells/*.sp)
BLOCKS := $(wildcard blocks/*.sp)

.PHONY: all build lane model swing ffe replica replica-crossed zout logic bench handoff datapath channel crossed mismatch-lane pytest signoff test plots clean flow cases

all: build

build: build/thrisk_tx.sp build/channel/channel.sp

build/thrisk_tx.sp: $(CELLS) $(BLOCKS) benches/deckparts.py
	@mkdir -p build
	$(PYTHON) -m benches.netlist $@

build/channel/channel.sp: model/channel.py
	@mkdir -p build/channel
	$(PYTHON) -c "from model import channel; channel.write_ladder('$@')"

lane: build
	$(PYTHON) -m benches.lane --corner $(CORNER) --cross-check --out build/lane/$(CORNER)

model: build
	$(PYTHON) -m benches.model_bench --corner $(CORNER) --out build/model/$(CORNER)

swing ffe: build
	$(PYTHON) -m benches.$@ --corner $(CORNER) --out build/$@/$(CORNER)

replica: build
	$(PYTHON) -m benches.replica --corner $(CORNER) --out build/replica/$(CORNER)

replica-crossed: build
	$(PYTHON) -m benches.replica --crossed --out build/replica/crossed

zout: build
	$(PYTHON) -m benches.zout --corner $(CORNER) --temp $(TEMP) --out build/zout/$(CORNER)_$(TEMP)

logic:
	$(PYTHON) -m benches.logic --out build/logic

bench: build
	$(PYTHON) -m benches.deck benches/$(B).sp --corner $(CORNER)

datapath: build
	$(PYTHON) -m benches.datapath --corner $(CORNER) --out build/datapath/$(CORNER)

handoff: build
	$(PYTHON) -m benches.handoff --corner $(CORNER) --out build/handoff/$(CORNER)

channel: build
	$(PYTHON) -m benches.channel_bench

crossed: build
	$(PYTHON) -m benches.crossed

# outside CI: the slow corner with 10 mV threshold mismatch on every transistor, seed 1
mismatch-lane: build
	$(PYTHON) -m benches.lane --corner ss --set vthsigma=0.01 --cross-check --out build/lane/ss_mismatch

# the tt model and plant cases that the logic bench and the tests read, characterised from today's cells
cases:
	$(PYTHON) -m benches.cases

pytest:
	$(PYTHON) -m pytest -q tests

signoff: build
	signoff run signoff/thrisk.toml

test: pytest signoff
	@echo "signoff/pending:"
	@cat signoff/pending

flow:
	$(PYTHON) flow/flow.py --out build/flow

# redraws the plots from the signoff run that make test leaves, without simulating
plots:
	$(PYTHON) -m benches.replot build/signoff/thrisk --out doc
	$(PYTHON) -m benches.channel_bench --out build/channel --plot doc/channel_loss.png

clean:
	rm -rf build
