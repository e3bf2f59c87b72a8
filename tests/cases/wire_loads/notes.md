# Test notes (hand-made test input)

## Ring frequency

Made-up note that the table must carry over.

```
## a fenced line stays as it is
```
