# Cell pictures

Generated files: the PNGs here are made by render.py from the built GDS (`make pictures`, which renders all five cells here). The PNGs in before/ were made by the same generator from the GDS of commit 90a9cc0, the layout before the compact floorplan of release 1's step 7 (Leg and channel note, Layout).
