pins = ["EN", "PREN", "MATCH"]
