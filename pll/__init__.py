"""DRAM PHY clock PLL tools."""
