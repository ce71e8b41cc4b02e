# Netlister cases

`garbled.sch` is a text file that is not an xschem schematic. xschem netlists it without an error, as an empty `.subckt`, so the netlister must refuse the result.
