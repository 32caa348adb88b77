# LNA BENCHES

LNA_CONFIG := benches/blocks/lna.toml

.PHONY: iip3 lna-ac lna-wake lna-m1-char lna-op mos-leak

# the stretch row's two-tone run, at typical, on the sign-off configuration
iip3: setup layout pex
	signoff sim signoff/dablna.toml iip3 --corner tt --out build/blocks/iip3
	grep -hE '^[A-Za-z0-9_]+ = ' build/blocks/iip3/spec/iip3/tt/post.log

lna-ac:
	signoff sim $(LNA_CONFIG) lna_ac --corner $(CORNER) --out build/blocks/lna_ac
	grep -hE '^[A-Za-z0-9_]+ = ' build/blocks/lna_ac/spec/lna_ac/$(CORNER)/run.log

lna-wake: setup
	signoff sim $(LNA_CONFIG) lna_wake --corner $(CORNER) --out build/blocks/lna_wake
	grep -hE '^[A-Za-z0-9_]+ = ' build/blocks/lna_wake/spec/lna_wake/$(CORNER)/post.log

lna-m1-char:
	signoff sim $(LNA_CONFIG) lna_m1_char --corner $(CORNER) --out build/blocks/lna_m1_char
	grep -hE '^[A-Za-z0-9_]+ = ' build/blocks/lna_m1_char/spec/lna_m1_char/$(CORNER)/run.log

# every core device's operating point in receive, both self-test searches and power-down
lna-op:
	signoff sim $(LNA_CONFIG) lna_op --corner $(CORNER) --out build/blocks/lna_op
	grep -E '^(mode|  nmos|  pmos|  nodes|idet_ua)' build/blocks/lna_op/spec/lna_op/$(CORNER)/run.log

# off-state leakage of one NMOS and one PMOS against channel length
mos-leak:
	signoff sim $(LNA_CONFIG) mos_leak --corner $(CORNER) --out build/blocks/mos_leak
	grep -E '^l ' build/blocks/mos_leak/spec/mos_leak/$(CORNER)/run.log
