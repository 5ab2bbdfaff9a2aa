"""Characterisation of gate arrangements on the IHP SG13G2 standard cells."""
