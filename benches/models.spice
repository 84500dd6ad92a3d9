* models of the corner, written in place of this file by nenmix sim for a standalone run;
* sign-off supplies its own
