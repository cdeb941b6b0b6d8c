# Design notes: failures met, their causes and fixes

Each entry: symptom, cause, fix, and the run that showed it (command, corner, date).
