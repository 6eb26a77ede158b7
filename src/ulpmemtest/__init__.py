"""TSPC precharge cell library and test structures for IHP SG13G2."""
