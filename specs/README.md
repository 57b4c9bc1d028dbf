The spec file specs/readout.toml, LEASH's single input, is not written yet; it stands in signoff/pending as leash:spec_file.
