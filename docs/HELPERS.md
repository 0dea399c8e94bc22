# Rules for every helper working in /work/main (udon-audit)

Project: udon-audit, a Python 3.11 QA kit for SKY130 standard-cell libraries plus our own cell library
udon_sc_hd (cells udon_sc_hd__inv_1 ...). Read /work/main/README.md (if present), `issues` (the open issues),
/work/shared/toolchain.md (verified tool recipes: Magic, netgen, KLayout, ngspice, OpenSTA, OpenROAD) and the
code under /work/main before you write.

House rules (strict):
- Ask a package registry only for packages that the project imports, never for another project's source or test
  data. What was refused is not asked for again by another name, route or site.
- Never waive a rule or loosen a check to pass. A finding is fixed in the layout, or reported.
- No kit cell copied or renamed; only the processes under $PDK_ROOT (sky130A) are used. Kit layer/device names.
- Never commit GDS, waveforms, extraction output, lyrdb, DEF/ODB/SPEF. Build outputs go under build/ (ignored).
- Test inputs we write ourselves live in tests/cases/; files from elsewhere in tests/fixtures/. Damaged copies are
  made by the tests at run time (tmp_path), never committed as GDS.
- Every check must be shown to fail on its own damaged copy; no test that asserts nothing, no hard-coded result.
- Bad input: one clear line and non-zero exit (InputError in udon_audit/errors.py), never a traceback.
- Magic, netgen, KLayout and ngspice exit 0 on failures: parse their reports, fail closed. Use udon_audit/eda.py
  (magic_drc, klayout_drc, magic_extract, subckt_ports, netgen_lvs, ngspice, parse_meas) and udon_audit/kit.py
  (kit paths, require_tool) rather than writing your own.
- Don't compile with -march=native. No web page or server.
- One SPICE model file for everything: kit.spice_models() (libs.tech/combined/sky130.lib.spice).
- Python: the venv /work/main/.venv (already made; `make venv`). Run things with `.venv/bin/python` and
  PYTHONPATH=/work/main. Tests are pytest under tests/; tests that run EDA tools get `@pytest.mark.slow`.
  Quick (unmarked) tests must each take well under a few seconds.
- Scratch work in /tmp/<your-name>/, not in the repo.
- Commit often, only your own files: `git add <your paths> && git commit -m "honest message" -- <your paths>`
  (other helpers commit in the same repo at the same time; if .git/index.lock exists, wait a few seconds and retry;
  never `git add -A`, never reset/checkout/stash other people's files, never rewrite history).
- Run `duplicates --change` before committing and mend real duplication.
- Style: short modules, names that say what they are, short comments. Model on ORFS platform configs,
  c4m-flexcell factories, the kit's own scripts.
- Report only what you ran and saw. Your final message: what you built (files), what you ran with measured figures
  (counts, runtimes, delays), what fails or is missing. Keep it under 60 lines.
