# The studies' writers: fixed inputs and the old writers' texts

Read by tests/test_study_docs.py (through tests/study_inputs.py, which builds each writer's
arguments from the JSON). No ngspice.

| input | writer now | expected text | made by, at commit a138c40 |
|---|---|---|---|
| cancellation.json | `arkrf.lna.cancellation_doc.render` | cancellation.md | `arkrf.lna.sizing.doc(d, parts, figs, refs, sw, commit)` |
| bias.json (with cancellation.json's design and points) | `arkrf.lna.bias_doc.render` | bias.md | `arkrf.lna.bias_study.doc(d, bc, pts, h, preds, at_op, su, commit)` |
| p1db.json | `arkrf.lna.p1db_doc.render` | p1db.md | `arkrf.lna.p1db_study.doc(designs, comp, best, why, commit)` |
| tmin.json | `arkrf.lna.tmin_doc.render` | tmin.md | `arkrf.lna.tmin.write_doc(s, path, plot_path, commit, dirty)` (its return value) |

Each .md is what the old function, in a plain copy of `arkrf/` taken at a138c40 before the
writers moved (/tmp/oldwriters, first on the path, tests/ after it), returned for the same
arguments that tests/study_inputs.py builds from the JSON:

    import study_inputs as si
    from arkrf.lna import bias_study, p1db_study, sizing, tmin    # the old copy's
    d, parts, figs, refs, sw, gaps, commit = si.cancellation()
    sizing.gap_factors = lambda pt: gaps      # the JSON's gap factors, not the network's
    out = {"cancellation": sizing.doc(d, parts, figs, refs, sw, commit),
           "bias": bias_study.doc(*si.bias()), "p1db": p1db_study.doc(*si.p1db())}
    s, plot, commit, dirty = si.tmin_args()
    out["tmin"] = tmin.write_doc(s, Path(tmp) / "tmin.md", plot, commit, dirty)
    for name, text in out.items():
        (si.CASES / f"{name}.md").write_text(text)

The old `sizing.doc` solved the network for the gap factors itself (`sizing.gap_factors`); the
new writer takes them as an argument, hence the JSON's `gaps` in place of the old solve. The
old copy is not kept; to change a writer's text, change the .md with it and say why in the
commit.

## Where the numbers come from

- One run of the computing code at a138c40 (scratch build, not build/): `sizing.size`,
  `sizing.rises`, `p1db_study.block_plan` with `sizing.predict_at`, `sizing.sweep`,
  `bias_study.hand`, `bias_study.predictions`, `bias_study.startup_table`, the sp and loop
  benches' figures that `signoff run signoff/lna.toml` had left in build/signoff/lna, and the
  T_min sweeps (`tmin.simulate`). A few points of each, rounded to 6 digits; the gap factors
  are `sizing.gap_factors` of the run's own parts, rounded.
- Devices keep only what the writers read: the drain row of g (gds, gm, gmb) and the gate row
  of c (Cgg, Cgd, Cgb), gamma, Id, Vds, Vgs, Vdsat and BSIM's gm (tests/study_inputs.py `_op`).
- Made up: the sweep's last row (a width no M4 cancels); in bias.json, `vc_units` = 2 and its
  feed of 20 uA (the drawn block has none, so that the units' wording is exercised); the three
  p1db designs (the block's sp, noise, p1db and loop figures from the same signoff run, the
  other two moved by seeded offsets, attempt3's band minimum held at 15.05 dB and its hot NF
  lowered 0.3 dB so that it is the one chosen; cancel_db, the allowance and the compression
  margins seeded at random; `best` and `why` are `p1db_study.choose`'s on these designs); the
  extracted fT in tmin.json (0.80 to 0.87 of the schematic sweep's at 20 uA/um).

The writers also read module constants that are not in the JSON: arkrf.lna.block's REF_K,
REF_R and P_UNIT, and arkrf.lna.tmin's sweep settings (DENSITIES, FINGERS, W_UM, ...). A
change to those changes the documents, and these texts with them.

Changed since the old writers made them: bias.md's three sentences that named the startup
and twotone benches as the next issue's now name their studies (docs/studies/startup.md,
linearity.md), changed with the writer (arkrf/lna/bias_doc.py) in the same commit, once the
benches existed; the rest of each text is the old writer's.
