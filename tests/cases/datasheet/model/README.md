# Model bench output

Each corner folder holds the `campaign.json` and `parameters.json` that the `model` bench wrote in the whole CI run of commit 0744544. The datasheet tests read them as a known answer.
