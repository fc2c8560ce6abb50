Design notes
============

Each entry records a failure met while designing, its cause and the change
that fixed it. Figures name the bench and corner that showed them and come
from the schematic unless said otherwise.

