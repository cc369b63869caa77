"""yarcs physical-verification flow: DRC, LVS, extraction, XOR (Magic, netgen, KLayout)."""
