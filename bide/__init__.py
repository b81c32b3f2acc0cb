"""bide-freeze: the bf33 3.3 V cell library for IHP SG13G2 and its macro generator."""
