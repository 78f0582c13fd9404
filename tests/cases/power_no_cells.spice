* no cells: the deck that includes this file holds its whole circuit
