"""Units, the kit's technology and PCells, and the writers of the views."""
