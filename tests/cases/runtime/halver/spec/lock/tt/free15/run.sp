* fake deck
