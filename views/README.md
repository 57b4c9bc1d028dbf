Committed views (xschem symbols, LEF abstracts, Verilog-A models) of each configuration go here. None is built yet; see signoff/pending.
