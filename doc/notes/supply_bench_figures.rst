supply: figures read as output-referred
=======================================

The first supply bench printed ``output_2v7_uv`` and ``output_3v6_uv`` as the raw
differential output, while the shift itself was input-referred and rounded to three
decimals. At tt it printed ``shift_uv = 0.001``, and signoff did not take the figure,
because a value that far under 40 uV may lack its unit's prefix.

The bench now prints both the output and the input-referred value at each supply, and the
shift to four significant figures. With nominal devices the chain is symmetric about VDD/2,
so the shift really is tiny (0.0004 uV at tt, schematic, as close as a reltol 1e-4
transient resolves it). The bench entry in ``signoff/talmox.toml`` lists ``shift_uv``
under ``as_printed``, as signoff asks for such a figure.
