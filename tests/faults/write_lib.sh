# the Liberty writer alone, from the stored measurements, over the committed Liberty;
# make would also rerun any session whose inputs look newer in the copy
set -e
cells=$(sed -n 's/^CELLS := //p' Makefile)
for corner in typ_1p20V_25C slow_1p08V_125C; do
  .venv/bin/python -m rdx12t.liberty --corner $corner $cells
  cp build/lib/rdx12t_$corner.lib lib/
done
