"""Layout primitives and a common-base LNA for the IHP SG13G2 npn13G2 HBT."""
