# A deck that stops at once, as a crashed run would
raise "deck stopped"
