# alamon readout model
