* lna as its behavioural model, for signoff/model.toml
.model lna_model lna
.subckt lna inp inn ep en outp outn vdd vss pd
Nmodel inp inn ep en outp outn vdd vss pd lna_model
.ends lna
